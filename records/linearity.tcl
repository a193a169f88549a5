# linearity record of the model, run by make records-linearity
source [file join [file dirname [info script]] common.tcl]

set out_dir build/records/linearity
set fractions {}
for {set i 0} {$i <= 44} {incr i} {
    lappend fractions [expr {($i - 22) * 0.05}]
}

proc run {corner range} {
    set dir [file join $::out_dir ${corner}_$range]
    file delete -force $dir
    guarded $dir {Run $corner $range $dir}
}

proc Run {corner range dir} {
    set ends [run_stairs $corner $range $dir $::fractions 0.02u]
    set result [readings $dir $ends]
    set channel [open [file join $dir points.txt] w]
    foreach fraction $::fractions reading $result {
        puts $channel [format "%.9g %.9g" [expr {100.0 * $fraction}] $reading]
    }
    close $channel
}

# points.txt of a run: inputs in % FS and readings
proc points {corner range} {
    set path [file join $::out_dir ${corner}_$range points.txt]
    set text [kdmeas::read_text $path "points of $corner range $range"]
    set xs {}
    set ys {}
    foreach line [split [string trim $text] \n] {
        if {[llength $line] != 2 || ![kdfit::is_number [lindex $line 0]] || ![kdfit::is_number [lindex $line 1]]} {
            error "linearity: '$line' in $path is not an input and a reading"
        }
        lassign $line x y
        lappend xs $x
        lappend ys $y
    }
    if {[llength $xs] != [llength $::fractions]} {
        error "linearity: $path has [llength $xs] points, not [llength $::fractions]"
    }
    return [list $xs $ys]
}

# the model bench's two-point gain (make model-params), for a cross-check
proc bench_gain {corner range} {
    set log [file join $::root build model params $corner spec model $corner command.log]
    dict get [kdfit::read_values $log gain_model_$range] gain_model_$range
}

proc report {corners} {
    set summary {}
    set checks {}
    set failures {}
    set tables {}
    set plot_data [file join $::out_dir residuals.dat]
    set data [open $plot_data w]
    set blocks {}
    foreach range {hi lo x} {
        foreach corner $corners {
            if {[catch {points $corner $range} result]} {
                lappend failures "$corner range $range: [failure [file join $::out_dir ${corner}_$range] $result]"
                lappend summary [format "%-8s %-5s %s" $corner $range "no figures, the run failed"]
                continue
            }
            lassign $result xs ys
            set fit [kdrec::line_residuals $xs $ys 75 100]
            set fs [dict get $::full_scale $range]
            # reading per volt of bridge output at its peak, 1.0 V excitation
            set gain [expr {[dict get $fit gain] * 100.0 / $fs}]
            lappend summary [format "%-8s %-5s %9.3f %10.4f %10.4f %11.4f %11.4f" $corner $range $gain \
                [expr {$gain * $fs}] [expr {1e3 * [dict get $fit intercept]}] \
                [dict get $fit worst_fit] [dict get $fit worst_all]]
            dict set tables $range $corner [list $ys [dict get $fit residuals]]
            puts $data "# $corner $range"
            foreach x $xs r [dict get $fit residuals] {
                puts $data [format "%.4f %.6f" $x $r]
            }
            puts $data "\n"
            dict lappend blocks $range $corner

            # the secant over +-75% FS against the model bench's, which steps the same way
            set secant [expr {([lindex $ys 37] - [lindex $ys 7]) / (1.5 * $fs)}]
            if {[catch {bench_gain $corner $range} bench]} {
                lappend failures "$corner range $range: no cross-check ($bench)"
                continue
            }
            set difference [expr {100.0 * ($secant / $bench - 1)}]
            set verdict [expr {abs($difference) <= 0.05 ? "agrees" : "DISAGREES, over 0.05%"}]
            lappend checks [format "%-8s %-5s %9.3f %9.3f %8.4f%% %s" $corner $range $secant $bench $difference $verdict]
            if {abs($difference) > 0.05} {
                lappend failures "$corner range $range: secant gain $secant against the model bench's $bench"
            }
        }
    }
    close $data

    set lines [list [run_line records-linearity] \
        "" \
        "The figures come from the Verilog-A model (model/kindemod.va) with the parameters" \
        "fitted at each corner by the model bench (build/model/CORNER.spice, make model-params)," \
        "not from the transistors." \
        "" \
        "How: benches/fixture.spice feeds the bridge at 1.0 V peak and 50 kHz; the imbalance" \
        "steps through 45 points, -110% to +110% of FS in steps of 5% (FS 5 mV in range hi," \
        "20 mV in range lo, 1.25 mV in range x), one transient a corner and range, trim code 0." \
        "Each point holds 10 filter" \
        "time constants in whole carrier cycles (20 at the first), and its reading is OUT - REF" \
        "averaged over the hold's last 10 carrier cycles (kdmeas::cycle_average). A least-squares" \
        "line over the 31 points within +-75% FS gives the gain and offset; a residual is the" \
        "reading less the line, in % of the line's FS reading. The zero point is an exact balance," \
        "which the 1 Tohm node shunt of the project's options keeps from stalling ngspice's step." \
        "Maximum step 0.02 us, where the filter's mean reads low by about 0.014% of the ripple." \
        "" \
        "gain: reading per volt of bridge output (peak); FS: the line's reading at +FS;" \
        "offset: the line's reading at zero; worst: the residual of largest size, with its sign." \
        "" \
        [format "%-8s %-5s %9s %10s %10s %11s %11s" corner range gain "FS (V)" "offset (mV)" \
            "worst 75%" "worst 110%"]]
    lappend lines {*}$summary
    lappend lines "" "Cross-check: the secant gain from -75% to +75% FS against gain_model_hi, _lo and _x of the" \
        "model bench (benches/model.tcl, the same fixture and step, command.log of make model-params)." \
        "The bench averages +75% FS from 2.4 to 2.6 ms after its step, under 8.2 time constants at" \
        "ss_cold (0.317 ms), so its gain there is short by about 0.04%; this record holds 10." \
        [format "%-8s %-5s %9s %9s %9s" corner range secant bench difference]
    lappend lines {*}$checks
    set lines [with_failures $lines $failures]
    foreach range {hi lo x} {
        if {![dict exists $blocks $range]} {
            continue
        }
        set shown [dict get $blocks $range]
        lappend lines "" "Points, range $range: input in % FS, then for each corner the reading (V) and residual (% FS)"
        set head [format "%8s" input]
        foreach corner $shown {
            append head [format " %21s" $corner]
        }
        lappend lines $head
        for {set i 0} {$i < [llength $::fractions]} {incr i} {
            set row [format "%8.1f" [expr {100.0 * [lindex $::fractions $i]}]]
            foreach corner $shown {
                lassign [dict get $tables $range $corner] ys residuals
                append row [format " %10.6f %10.4f" [lindex $ys $i] [lindex $residuals $i]]
            }
            lappend lines $row
        }
    }
    write_text doc/records/linearity.txt $lines

    set plots {}
    set block 0
    foreach range {hi lo x} {
        set curves {}
        foreach corner [expr {[dict exists $blocks $range] ? [dict get $blocks $range] : {}}] {
            lappend curves "\"$plot_data\" index $block using 1:2 with linespoints pt 7 ps 0.5 title \"$corner\""
            incr block
        }
        # a range without a curve is plotted empty, its failure named in the record
        lappend plots $range [expr {[llength $curves] ? [join $curves ", "] : "NaN notitle"}]
    }
    gnuplot [string map [list @PNG@ doc/model_residual.png @HI@ [dict get $plots hi] \
        @LO@ [dict get $plots lo] @X@ [dict get $plots x] @RUN@ [lindex $lines 0]] {
set terminal pngcairo size 900,400 font ",9" noenhanced
set output "@PNG@"
set multiplot layout 1,3 title "Model residual from the line over +-75% FS\n@RUN@"
set xlabel "input (% of FS)"
set ylabel "residual (% of FS)"
set grid
set key bottom right
set xrange [-115:115]
set title "range hi (FS 5 mV)"
plot @HI@
set title "range lo (FS 20 mV)"
plot @LO@
set title "range x (FS 1.25 mV)"
plot @X@
unset multiplot
}]
    fail_on linearity $failures
}

lassign $argv action
switch -- $action {
    run {
        lassign $argv - corner range
        if {$range ni {hi lo x}} {
            error "usage: tclsh records/linearity.tcl run CORNER hi|lo|x"
        }
        run $corner $range
    }
    report {
        report [lrange $argv 1 end]
    }
    default {
        error "usage: tclsh records/linearity.tcl run CORNER RANGE | report CORNER..."
    }
}
