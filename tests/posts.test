package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set pi [expr {acos(-1)}]

# a wrdata-style table of reading(t), t from 0 to stop in 0.4 us steps
proc write_reading {path stop body} {
    set channel [open $path w]
    puts $channel " time reading"
    set count [expr {int(round($stop / 0.4e-6))}]
    for {set i 0} {$i <= $count} {incr i} {
        set t [expr {$i * 0.4e-6}]
        puts $channel [format " %.9e %.9e" $t [apply [list t $body] $t]]
    }
    close $channel
}

# first-order approach to the target of the step under way, plus 2fc ripple
proc staircase {t lead hold targets tau} {
    set step [expr {$t < $lead + $hold ? 0 : min(int(($t - $lead) / $hold), [llength $targets] - 1)}]
    set start [expr {$step == 0 ? 0.0 : $lead + $step * $hold}]
    set before [expr {$step == 0 ? 0.0 : [lindex $targets $step-1]}]
    set target [lindex $targets $step]
    return [expr {$target + ($before - $target) * exp(-($t - $start) / $tau) \
        + 0.01 * sin(2 * $::pi * 1e5 * $t)}]
}

# run a post script on a run folder: exit code and "name = value" figures
proc run_post {script dir} {
    set status [catch {
        exec env SIGNOFF_DIR=$dir tclsh [file join $::root benches $script] 2>@1
    } output]
    set figures [dict create]
    foreach {- name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set figures $name $value
    }
    return [list $status $figures $output]
}

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

# demod: slopes 146 and 36.5 V per unit imbalance, a bump at zero in range hi,
# range hi clipped at +-0.7 V, range lo run in reverse order
set demod_dir [makeDirectory demod_run]
set hi_targets {}
foreach fraction {-1.10 -0.75 -0.375 0 0.375 0.75 1.10} {
    set y [expr {146.0 * $fraction * 0.005 + ($fraction == 0 ? 0.0073 : 0.0)}]
    lappend hi_targets [expr {max(-0.7, min(0.7, $y))}]
}
set lo_targets {}
foreach fraction {1.10 0.75 0.375 0 -0.375 -0.75 -1.10} {
    lappend lo_targets [expr {36.5 * $fraction * 0.02}]
}
write_reading [file join $demod_dir demod_hi.dat] 18.8e-3 \
    "staircase \$t 0.6e-3 2.6e-3 [list $hi_targets] 2e-4"
write_reading [file join $demod_dir demod_lo.dat] 18.8e-3 \
    "staircase \$t 0.6e-3 2.6e-3 [list $lo_targets] 2e-4"

test demod-1 {known slopes, bump and clipping} -body {
    lassign [run_post demod.tcl $demod_dir] status figures
    set nl_hi [dict get $figures nl_hi_pct]
    set nl_lo [dict get $figures nl_lo_pct]
    set ratio [dict get $figures ratio]
    set span [dict get $figures span_hi_v]
    # the bump sits 0.8 of itself above the fit: 0.8 x 0.0073 / 0.73
    # clipping at 1.1 FS: the line there is 0.803 V plus the bump's shift
    set edge [expr {100 * (0.803 + 0.0073 / 5 - 0.7) / 0.73}]
    list $status [near $nl_hi 0.8 0.01] [near $nl_lo 0.0 0.01] [near $ratio 4.0 0.001] \
        [near $span 1.095 0.001] [near [dict get $figures edge_dev_pct] $edge 0.05]
} -result {0 1 1 1 1 1}

test demod-2 {a missing range fails} -body {
    set dir [makeDirectory demod_half]
    file copy -force [file join $demod_dir demod_hi.dat] $dir
    lindex [run_post demod.tcl $dir] 0
} -result 1

test demod-3 {a cut-off table fails} -body {
    set dir [makeDirectory demod_short]
    file copy -force [file join $demod_dir demod_lo.dat] $dir
    write_reading [file join $dir demod_hi.dat] 10e-3 {expr {0.1}}
    lindex [run_post demod.tcl $dir] 0
} -result 1

# settle: tau 0.3 ms in range hi, 0.15 ms in range lo, step at 0.5 ms
set settle_dir [makeDirectory settle_run]
foreach range {hi lo} tau {3e-4 1.5e-4} {
    write_reading [file join $settle_dir settle_$range.dat] 4.5e-3 \
        "expr {\$t < 0.5e-3 ? 0.0 : 0.73 * (1 - exp(-(\$t - 0.5e-3) / $tau)) + 0.01 * sin(2 * \$::pi * 1e5 * \$t)}"
}

test settle-1 {1% in tau ln 100, plus at most one period of averaging} -body {
    lassign [run_post settle.tcl $settle_dir] status figures
    set t_hi [dict get $figures t_hi_ms]
    set t_lo [dict get $figures t_lo_ms]
    list $status [expr {$t_hi > 0.3 * log(100) && $t_hi < 0.3 * log(100) + 0.025}] \
        [expr {$t_lo > 0.15 * log(100) && $t_lo < 0.15 * log(100) + 0.025}]
} -result {0 1 1}

test settle-2 {a reading that never settles fails} -body {
    set dir [makeDirectory settle_ramp]
    foreach range {hi lo} {
        write_reading [file join $dir settle_$range.dat] 4.5e-3 {expr {$t < 0.5e-3 ? 0.0 : 100 * ($t - 0.5e-3)}}
    }
    lindex [run_post settle.tcl $dir] 0
} -result 1

# offset: +5% and -5% of a 0.73 V full scale
foreach sign {1 -1} {
    set dir [makeDirectory offset_run$sign]
    write_reading [file join $dir offset.dat] 3.2e-3 \
        "expr {($sign * 0.0365) + (\$t < 1e-3 ? 0.0 : 0.73 * (1 - exp(-(\$t - 1e-3) / 1e-4))) + 0.01 * sin(2 * \$::pi * 1e5 * \$t)}"
    test offset-$sign "offset of sign $sign" -body {
        lassign [run_post offset.tcl $dir] status figures
        list $status [near [dict get $figures offset_pct] [expr {$sign * 5.0}] 0.01]
    } -result {0 1}
}

test offset-3 {a step that lowers the reading fails} -body {
    set dir [makeDirectory offset_down]
    write_reading [file join $dir offset.dat] 3.2e-3 {expr {$t < 1e-3 ? 0.0 : -0.5}}
    lindex [run_post offset.tcl $dir] 0
} -result 1

test offset-4 {garbled table fails} -body {
    set dir [makeDirectory offset_garbled]
    file copy -force [file join $root tests cases table_garbled.dat] [file join $dir offset.dat]
    lindex [run_post offset.tcl $dir] 0
} -result 1

cleanupTests
