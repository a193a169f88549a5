# Datasheet tables from the runs of make datasheet-figures: the gain's
# coefficients, the lag of each stage and the trim's angle per code.
#   tclsh doc/figures.tcl RUNS OUT RUN_NAME
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require kdfit

# figures of one bench at one corner, from its deck's log or its post script's
proc figures {runs bench corner log names} {
    kdfit::read_values [file join $runs $bench $corner spec $bench $corner $log] $names
}

# percent change of b over a, per unit of the step between them
proc coefficient {a b step} {
    expr {100.0 * ($b / $a - 1.0) / $step}
}

# gain: the reading's swing from -75% to +75% FS in range hi, four cases a corner
proc gain_table {runs} {
    set names {swing_1 swing_2 swing_3 swing_4 arm_kohm_1 arm_kohm_2}
    foreach corner {tt tt_cold tt_hot tt_low tt_high} {
        set gain($corner) [figures $runs gain $corner run.log $names]
    }
    set typical $gain(tt)
    set base [dict get $typical swing_1]
    set arm [dict get $typical arm_kohm_1]
    set small [dict get $typical arm_kohm_2]
    set lines [list "range hi at tt unless named; gain = reading swing / (1.5 x 5 mV)" ""]
    lappend lines [format "gain, %.3f kohm arms                   %8.2f" $arm [expr {$base / 0.0075}]]
    lappend lines [format "gain, %.3f kohm arms                   %8.2f  (%+.1f%%; Rf/(Rin + R/2) gives %+.1f%%)" \
        $small [expr {[dict get $typical swing_2] / 0.0075}] \
        [coefficient $base [dict get $typical swing_2] 1.0] \
        [expr {100.0 * ((1.0 + $arm / 2) / (1.0 + $small / 2) - 1.0)}]]
    lappend lines [format "excitation and carrier at 1.1 V        %+.2f%% (1.1 squared is +21.00%%)" \
        [coefficient $base [dict get $typical swing_3] 1.0]]
    lappend lines [format "carrier alone at 1.1 V                 %+.3f%% per %% of carrier" \
        [coefficient $base [dict get $typical swing_4] 10.0]]
    lappend lines [format "temperature, -40 to 27 C               %+.3f%% per K" \
        [coefficient [dict get $gain(tt_cold) swing_1] $base 67.0]]
    lappend lines [format "temperature, 27 to 125 C               %+.3f%% per K" \
        [coefficient $base [dict get $gain(tt_hot) swing_1] 98.0]]
    lappend lines [format "supply, 3.0 to 3.6 V                   %+.2f%% per V of the gain at 3.3 V" \
        [expr {100.0 * ([dict get $gain(tt_high) swing_1] - [dict get $gain(tt_low) swing_1]) / (0.6 * $base)}]]
    return $lines
}

# lag: each stage of the two paths at 50 kHz
proc lag_table {runs} {
    set names {lag_bridge lag_amplifier lag_xatten lag_xshift lag_feed lag_trim lag_yatten lag_yshift lag_tail lag_signal lag_carrier lag_net}
    set corners {tt ss_cold ss_hot ff_hot}
    set lines [list [format "%-14s %8s %8s %8s %8s" stage {*}$corners]]
    foreach corner $corners {
        set lag($corner) [figures $runs lag $corner run.log $names]
    }
    foreach name $names {
        lappend lines [format "%-14s %8.3f %8.3f %8.3f %8.3f" [string range $name 4 end] \
            {*}[lmap corner $corners {dict get $lag($corner) $name}]]
    }
    return $lines
}

# trim: angle of each code against code 0 at the tail pair's gates
proc trim_table {runs} {
    set corners {tt ss_cold ss_hot ff_hot}
    set names {}
    for {set code 0} {$code < 32} {incr code} {
        lappend names angle_${code}_deg
    }
    foreach corner $corners {
        set trim($corner) [figures $runs phtrim $corner post.log $names]
    }
    set lines [list [format "%-5s %8s %8s %8s %8s" code {*}$corners]]
    for {set code 0} {$code < 32} {incr code} {
        lappend lines [format "%-5d %8.3f %8.3f %8.3f %8.3f" $code \
            {*}[lmap corner $corners {dict get $trim($corner) angle_${code}_deg}]]
    }
    return $lines
}

if {$argc != 3} {
    puts stderr "usage: tclsh doc/figures.tcl RUNS OUT RUN_NAME"
    exit 2
}
lassign $argv runs out run
foreach {name title} {gain "Gain of range hi against bridge, excitation, carrier, temperature and supply" \
        lag "Lag at 50 kHz of each stage, deg, range hi, trim code 0" \
        trim "Carrier lag of each trim code over code 0 at the tail pair's gates, deg"} {
    set lines [${name}_table $runs]
    set channel [open [file join $out $name.txt] w]
    puts $channel "$title"
    puts $channel "Written by doc/figures.tcl from make datasheet-figures, $run."
    puts $channel ""
    puts $channel [join $lines \n]
    close $channel
}
