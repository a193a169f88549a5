# output spectrum record of the model, run by make records-spectrum
source [file join [file dirname [info script]] common.tcl]

set out_dir build/records/spectrum
set fraction 0.75
set cycles 50
set points 8192
set tones {0 50e3 100e3 150e3 200e3 300e3 400e3 500e3}

# one corner: the reading's samples over the window, and the window's start
proc run {corner} {
    set dir [file join $::out_dir $corner]
    set window [expr {$::cycles * $::period}]
    set step [expr {$window / $::points}]
    # ngspice puts the output points on multiples of the step from zero, so the
    # window starts on a whole window after 20 filter time constants
    set start [expr {ceil(20.0 * [card_value $corner tau] / $window) * $window}]
    deck spectrum.sp $dir spectrum $corner {} [list @CARD@ [card $corner] \
        @D@ [expr {$::fraction * [dict get $::full_scale hi]}] @TSTEP@ $step \
        @TSTART@ [expr {$start - 4 * $step}] @TSTOP@ [expr {$start + $window + 2 * $step}]]
    simulate $dir spectrum $corner
    set table [kdmeas::read_table [file join $dir spectrum.dat]]
    set times [kdmeas::column $table time]
    set values [kdmeas::column $table reading]
    set first [expr {[lsearch -sorted -real -bisect $times [expr {$start - 1e-3 * $step}]] + 1}]
    set last [expr {$first + $::points}]
    if {$last >= [llength $times] || abs([lindex $times $first] - $start) > 1e-3 * $step} {
        error "spectrum: $dir holds no [expr {$::points + 1}] samples from $start s"
    }
    return [list [lrange $times $first $last] [lrange $values $first $last] $start]
}

proc db {amplitude} {
    if {$amplitude <= 0} {
        error "spectrum: amplitude $amplitude has no dB"
    }
    expr {20.0 * log10($amplitude)}
}

proc main {corners} {
    set window [expr {$::cycles * $::period}]
    set rows {}
    file mkdir $::out_dir
    set plot_data [file join $::out_dir spectra.dat]
    set data [open $plot_data w]
    set stem_data [file join $::out_dir tones.dat]
    set stems [open $stem_data w]
    set corner_index 0
    set failures {}
    set shown {}
    set checks {}
    foreach corner $corners {
        set dir [file join $::out_dir $corner]
        if {[catch {guarded $dir {run $corner}} result]} {
            lappend failures "$corner: $result"
            lappend rows [format "%-8s no figures, see FAILED below" $corner]
            continue
        }
        lassign $result times values start
        set stop [expr {$start + $window}]
        set dc [dict get [kdrec::tone $times $values $start $stop 0] amplitude]
        lappend rows [format "%-8s %9s %14s %10.2f %10s" $corner DC "[format %.6f $dc] V" \
            [db [expr {abs($dc)}]] ""]
        set amplitudes {}
        foreach f [lrange $::tones 1 end] {
            set a [dict get [kdrec::tone $times $values $start $stop $f] amplitude]
            lappend amplitudes $a
            lappend rows [format "%-8s %9.0f %14.4g %10.1f %10.3g" $corner [expr {$f / 1e3}] \
                [expr {1e6 * $a}] [db [expr {$a / sqrt(2)}]] [expr {$a / $dc}]]
            puts $stems [format "%.3f %.3f" [expr {$f / 1e3 + 6 * ($corner_index - 1.5)}] [db [expr {$a / sqrt(2)}]]]
        }
        puts $stems "\n"

        # whole spectrum for the plot, rectangular window over whole cycles
        lassign [kdrec::fft [lrange $values 0 end-1]] re im
        set df [expr {1.0 / $window}]
        set ripple_bin [expr {round(1e5 * $window)}]
        puts $data "# $corner: frequency (kHz), amplitude (dBV rms)"
        for {set k 1} {$k <= $::points / 2 && $k * $df <= 1.0e6} {incr k} {
            set a [expr {2.0 * hypot([lindex $re $k], [lindex $im $k]) / $::points}]
            puts $data [format "%.3f %.3f" [expr {1e-3 * $k * $df}] [db [expr {$a / sqrt(2)}]]]
            # the two measurements must agree at the ripple's bin
            if {$k == $ripple_bin && abs($a / [lindex $amplitudes 1] - 1) > 1e-3} {
                error "spectrum: FFT and projection disagree at 100 kHz at $corner ($a, [lindex $amplitudes 1])"
            }
        }
        puts $data "\n"
        incr corner_index
        lappend shown $corner

        # the model's one pole passes 1 / sqrt(1 + (w tau)^2) of the product's
        # 100 kHz, whose amplitude is the DC's (k3 moves it by a few 0.1%)
        set tau [card_value $corner tau]
        set expected [expr {1.0 / sqrt(1 + (2 * acos(-1) * 1e5 * $tau) ** 2)}]
        set ratio [expr {[lindex $amplitudes 1] / $dc}]
        set verdict [expr {abs($ratio / $expected - 1) <= 0.02 ? "agrees" : "DISAGREES, over 2%"}]
        lappend checks [format "%-8s %10.5f %10.5f %+8.3f%% %s" $corner $ratio $expected \
            [expr {100 * ($ratio / $expected - 1)}] $verdict]
        if {$verdict ne "agrees"} {
            lappend failures "$corner: 100 kHz over DC is $ratio, the one pole gives $expected"
        }
    }
    close $data
    close $stems

    set head [format "%-8s %9s %14s %10s %10s" corner "f (kHz)" "uV peak" "dBV rms" "of DC"]
    set lines [list [run_line records-spectrum] \
        "" \
        "The figures come from the Verilog-A model (model/kindemod.va) with the parameters fitted at" \
        "each corner (build/model/CORNER.spice, make model-params), not from the transistors." \
        "" \
        "How: benches/fixture.spice at +75% FS in range hi (imbalance 3.75e-3, 3.75 mV of bridge" \
        "output at 1.0 V peak excitation), held from the start; after 20 filter time constants in" \
        "whole carrier cycles, OUT - REF at 8192 points over $::cycles carrier cycles (1 ms). Each" \
        "component is the projection of the reading on a cosine and a sine over those whole cycles" \
        "(kdrec::tone; the DC is the mean); an FFT of the same samples agrees at 100 kHz and draws" \
        "the plot. dBV is of the rms value (amplitude / sqrt 2) against 1 V; 'of DC' is the peak" \
        "amplitude over the DC reading. Maximum step" \
        "0.02 us, where the filter's mean reads low by about 0.014% of the ripple." \
        "" \
        "The model multiplies the amplified bridge signal by the carrier (km x y + k3 x^3 y) and" \
        "filters with one pole, so its ripple has 100 kHz from km and 200 kHz from k3 only; the" \
        "other rows show the simulation's floor. The transistors' filter and multiplier are not" \
        "in these figures." \
        "" $head]
    lappend lines {*}$rows
    lappend lines "" "Check: 100 kHz over DC against the model's one pole, 1 / sqrt(1 + (w tau)^2) with tau" \
        "of the card:" [format "%-8s %10s %10s %9s" corner measured "one pole" difference]
    lappend lines {*}$checks
    set lines [with_failures $lines $failures]
    write_text doc/records/spectrum.txt $lines

    set curves {}
    set index 0
    foreach corner $shown {
        lappend curves "\"$stem_data\" index $index using 1:(-280):(0):(\$2 + 280) with vectors nohead lw 2 lc $index title \"$corner\"" \
            "\"$plot_data\" index $index using 1:2 with dots lc $index notitle"
        incr index
    }
    gnuplot [string map [list @PNG@ doc/model_ripple.png \
        @CURVES@ [expr {[llength $curves] ? [join $curves ", "] : "NaN notitle"}] \
        @RUN@ [lindex $lines 0]] {
set terminal pngcairo size 640,400 font ",9" noenhanced
set output "@PNG@"
set title "Model reading at +75% FS, range hi: ripple (stems: 50 to 500 kHz; dots: 1 kHz bins)\n@RUN@"
set xlabel "frequency (kHz)"
set ylabel "amplitude (dBV rms)"
set grid
set key top right
set xrange [0:1000]
set yrange [-280:0]
plot @CURVES@
}]
    fail_on spectrum $failures
}

if {![llength $argv]} {
    error "usage: tclsh records/spectrum.tcl CORNER..."
}
main $argv
