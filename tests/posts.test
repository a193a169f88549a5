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

# a single pole driven through the targets in turn from 0, each step starting
# where the last one left off, plus 2fc ripple
proc staircase {t lead hold targets tau} {
    set value [expr {0.01 * sin(2 * $::pi * 1e5 * $t)}]
    set before 0.0
    set step 0
    foreach target $targets {
        set start [expr {$step == 0 ? 0.0 : $lead + $step * $hold}]
        if {$t < $start} {
            break
        }
        set value [expr {$value + ($target - $before) * (1 - exp(-($t - $start) / $tau))}]
        set before $target
        incr step
    }
    return $value
}

# run a post script on a run folder: exit code and "name = value" figures
proc run_post {script dir args} {
    set status [catch {
        exec env SIGNOFF_DIR=$dir tclsh [file join $::root benches $script] {*}$args 2>@1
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
write_reading [file join $demod_dir demod_hi.dat] 3.0e-3 \
    "staircase \$t 0.2e-3 0.4e-3 [list $hi_targets] 3e-4"
write_reading [file join $demod_dir demod_lo.dat] 3.0e-3 \
    "staircase \$t 0.2e-3 0.4e-3 [list $lo_targets] 3e-4"
set x_targets {}
foreach fraction {-1.10 -0.75 -0.375 0 0.375 0.75 1.10} {
    lappend x_targets [expr {4.2 * 146.0 * $fraction * 0.00125}]
}
write_reading [file join $demod_dir demod_x.dat] 3.0e-3 \
    "staircase \$t 0.2e-3 0.4e-3 [list $x_targets] 3e-4"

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
        [near $span 1.095 0.001] [near [dict get $figures edge_dev_pct] $edge 0.05] \
        [near [dict get $figures nl_x_pct] 0.0 0.01] [near [dict get $figures ratio_x] 4.2 0.001] \
        [near [dict get $figures span_x_v] [expr {4.2 * 1.095 / 4}] 0.001] \
        [near [dict get $figures tau_hi_ms] 0.3 0.001] [near [dict get $figures tau_x_ms] 0.3 0.001]
} -result {0 1 1 1 1 1 1 1 1 1 1}

test demod-2 {a missing range fails} -body {
    set dir [makeDirectory demod_half]
    file copy -force [file join $demod_dir demod_hi.dat] $dir
    lindex [run_post demod.tcl $dir] 0
} -result 1

test demod-4 {a missing range x fails} -body {
    set dir [makeDirectory demod_two]
    file copy -force [file join $demod_dir demod_hi.dat] [file join $demod_dir demod_lo.dat] $dir
    lindex [run_post demod.tcl $dir] 0
} -result 1

test demod-3 {a cut-off table fails} -body {
    set dir [makeDirectory demod_short]
    file copy -force [file join $demod_dir demod_lo.dat] [file join $demod_dir demod_x.dat] $dir
    write_reading [file join $dir demod_hi.dat] 2.0e-3 \
        "staircase \$t 0.2e-3 0.4e-3 [list $hi_targets] 3e-4"
    lindex [run_post demod.tcl $dir] 0
} -result 1

test demod-5 {a reading that runs away is no settling pole and fails} -body {
    set dir [makeDirectory demod_runaway]
    file copy -force [file join $demod_dir demod_hi.dat] [file join $demod_dir demod_x.dat] $dir
    write_reading [file join $dir demod_lo.dat] 3.0e-3 {expr {0.01 * exp($t / 3e-4)}}
    lassign [run_post demod.tcl $dir] status - output
    list $status [string match "*not a settling single pole*" $output]
} -result {1 1}

test demod-6 {a garbled table fails} -body {
    set dir [makeDirectory demod_garbled]
    file copy -force [file join $demod_dir demod_hi.dat] [file join $demod_dir demod_lo.dat] $dir
    set channel [open [file join $demod_dir demod_x.dat] r]
    set text [read $channel]
    close $channel
    set channel [open [file join $dir demod_x.dat] w]
    puts -nonewline $channel [string map {e-04 e-0q} $text]
    close $channel
    lindex [run_post demod.tcl $dir] 0
} -result 1

# settle: tau 0.3 ms in every range, step at 0.1 ms, 2 ms of it, ends 0.73, 0.18 and -0.73 V
set settle_dir [makeDirectory settle_run]
foreach range {hi lo x} level {0.73 0.18 -0.73} {
    write_reading [file join $settle_dir settle_$range.dat] 2.1e-3 \
        "expr {\$t < 0.1e-3 ? 0.0 : $level * (1 - exp(-(\$t - 0.1e-3) / 3e-4)) + 0.01 * sin(2 * \$::pi * 1e5 * \$t)}"
}

test settle-1 {finals from the pooled pole, 1% in tau ln 100 plus at most one period} -body {
    lassign [run_post settle.tcl $settle_dir] status figures
    set low [expr {0.3 * log(100)}]
    set results [list $status [near [dict get $figures final_hi_v] 0.73 1e-4] \
        [near [dict get $figures final_lo_v] 0.18 1e-4] [near [dict get $figures final_x_v] -0.73 1e-4]]
    foreach range {hi lo x} {
        set t [dict get $figures t_${range}_ms]
        lappend results [expr {$t >= $low && $t < $low + 0.02}]
    }
    set results
} -result {0 1 1 1 1 1 1}

test settle-2 {a reading that never settles fails} -body {
    set dir [makeDirectory settle_ramp]
    foreach range {hi lo x} {
        write_reading [file join $dir settle_$range.dat] 2.1e-3 {expr {$t < 0.1e-3 ? 0.0 : 100 * ($t - 0.1e-3)}}
    }
    lindex [run_post settle.tcl $dir] 0
} -result 1

test settle-3 {a run cut short fails} -body {
    set dir [makeDirectory settle_short]
    foreach range {hi lo x} {
        file copy [file join $settle_dir settle_$range.dat] [file join $dir settle_$range.dat]
    }
    write_reading [file join $dir settle_lo.dat] 1.8e-3 \
        {expr {$t < 0.1e-3 ? 0.0 : 0.18 * (1 - exp(-($t - 0.1e-3) / 3e-4))}}
    lindex [run_post settle.tcl $dir] 0
} -result 1

# powerup: 0.72 V reached with tau 0.3 ms after the 10 us ramp, with and without
# a slower second part of tau 0.6 ms that sets the settling instead
foreach {order slow} {1 0.0 2 0.1} {
    test powerup-$order "settling from the ramp, second part $slow" -body {
        set dir [makeDirectory powerup_run$order]
        write_reading [file join $dir powerup.dat] 3e-3 \
            "expr {0.72 * (1 - exp(-\$t / 3e-4)) - $slow * exp(-\$t / 6e-4) + 0.01 * sin(2 * \$::pi * 1e5 * \$t)}"
        lassign [run_post powerup.tcl $dir] status figures
        set t [dict get $figures t_powerup_ms]
        # where the reading comes within 1% of the final value printed, the
        # mean from 2.8 to 3 ms
        set final [dict get $figures final_x_v]
        set low 0.0
        set high 3.0
        for {set i 0} {$i < 60} {incr i} {
            set mid [expr {($low + $high) / 2}]
            if {$final - 0.72 * (1 - exp(-$mid / 0.3)) + $slow * exp(-$mid / 0.6) > 0.01 * $final} {
                set low $mid
            } else {
                set high $mid
            }
        }
        set expected [expr {$low - 0.01}]
        list $status [near $final [expr {0.72 - 1.08 * (exp(-28 / 3.0) - exp(-10)) - 3 * $slow * (exp(-14 / 3.0) - exp(-5))}] 1e-5] [expr {$t > $expected - 0.005 && $t < $expected + 0.025}]
    } -result {0 1 1}
}

test powerup-4 {a run cut short fails} -body {
    set dir [makeDirectory powerup_short]
    write_reading [file join $dir powerup.dat] 2.5e-3 {expr {0.72 * (1 - exp(-$t / 3e-4))}}
    lindex [run_post powerup.tcl $dir] 0
} -result 1

test powerup-3 {a missing table fails} -body {
    lindex [run_post powerup.tcl [makeDirectory powerup_missing]] 0
} -result 1

# offset: +5% and -5% of a 0.73 V full scale in range hi, the other sign and
# 3% of a 0.72 V full scale in range x, both still approaching when read
proc offset_reading {path offset scale {stop 0.96e-3}} {
    write_reading $path $stop \
        "expr {$offset * (1 - 0.5 * exp(-\$t / 2e-4)) + (\$t < 0.64e-3 ? 0.0 : $scale * (1 - exp(-(\$t - 0.64e-3) / 2e-4))) + 0.01 * sin(2 * \$::pi * 1e5 * \$t)}"
}

foreach sign {1 -1} {
    set dir [makeDirectory offset_run$sign]
    offset_reading [file join $dir offset.dat] [expr {$sign * 0.0365}] 0.73
    offset_reading [file join $dir offset_x.dat] [expr {-$sign * 0.0216}] 0.72
    test offset-$sign "offset of sign $sign" -body {
        lassign [run_post offset.tcl $dir hi x] status figures
        list $status [near [dict get $figures offset_pct] [expr {$sign * 5.0}] 0.01] \
            [near [dict get $figures offset_x_pct] [expr {-$sign * 3.0}] 0.01]
    } -result {0 1 1}
}

test offset-6 {range hi alone reads offset.dat alone} -body {
    set dir [makeDirectory offset_hi]
    offset_reading [file join $dir offset.dat] -0.0365 0.73
    lassign [run_post offset.tcl $dir hi] status figures
    list $status [near [dict get $figures offset_pct] -5.0 0.01] [dict exists $figures offset_x_pct]
} -result {0 1 0}

test offset-7 {no range named, or an unknown one, fails} -body {
    list [lindex [run_post offset.tcl [file join [temporaryDirectory] offset_run1]] 0] \
        [lindex [run_post offset.tcl [file join [temporaryDirectory] offset_run1] hi lo] 0]
} -result {1 1}

test offset-3 {a step that lowers the reading fails} -body {
    set dir [makeDirectory offset_down]
    write_reading [file join $dir offset.dat] 0.96e-3 {expr {$t < 0.64e-3 ? 0.0 : -0.5 * (1 - exp(-($t - 0.64e-3) / 2e-4))}}
    offset_reading [file join $dir offset_x.dat] 0.0 0.72
    lindex [run_post offset.tcl $dir hi x] 0
} -result 1

test offset-5 {a missing range x fails} -body {
    set dir [makeDirectory offset_half]
    offset_reading [file join $dir offset.dat] 0.0 0.73
    lindex [run_post offset.tcl $dir hi x] 0
} -result 1

test offset-8 {a run that ends early fails} -body {
    set dir [makeDirectory offset_short]
    offset_reading [file join $dir offset.dat] 0.0365 0.73 0.9e-3
    lindex [run_post offset.tcl $dir hi] 0
} -result 1

test offset-4 {garbled table fails} -body {
    set dir [makeDirectory offset_garbled]
    file copy -force [file join $root tests cases table_garbled.dat] [file join $dir offset.dat]
    lindex [run_post offset.tcl $dir hi] 0
} -result 1

# ratiox: core output of one range, +75% FS of gain times fs until 40 us and
# -75% after, with 2fc ripple and a transient in each level's first cycle
proc core_table {path gain fs {stop 80e-6}} {
    set channel [open $path w]
    puts $channel " time core"
    set count [expr {int(round($stop / 0.1e-6))}]
    for {set i 0} {$i <= $count} {incr i} {
        set t [expr {$i * 0.1e-6}]
        set start [expr {$t < 40e-6 ? 0.0 : 40e-6}]
        set level [expr {($t < 40e-6 ? 0.75 : -0.75) * $gain * $fs}]
        set value [expr {$level * (1 + cos(4 * $::pi * 5e4 * $t)) + 0.01 * exp(-($t - $start) / 2e-6)}]
        puts $channel [format " %.9e %.9e" $t $value]
    }
    close $channel
}

test ratiox-1 {ratio of range x over range hi} -body {
    set dir [makeDirectory ratiox_run]
    core_table [file join $dir ratiox_hi.dat] 9.0 0.005
    core_table [file join $dir ratiox_x.dat] 36.4 0.00125
    lassign [run_post ratiox.tcl $dir] status figures
    list $status [near [dict get $figures gain_hi] 9.0 1e-4] [near [dict get $figures ratio_x] [expr {36.4 / 9.0}] 1e-4]
} -result {0 1 1}

test ratiox-2 {a missing range x table fails} -body {
    set dir [makeDirectory ratiox_half]
    core_table [file join $dir ratiox_hi.dat] 9.0 0.005
    lindex [run_post ratiox.tcl $dir] 0
} -result 1

test ratiox-3 {a run that ends early fails} -body {
    set dir [makeDirectory ratiox_short]
    core_table [file join $dir ratiox_hi.dat] 9.0 0.005 70e-6
    core_table [file join $dir ratiox_x.dat] 36.4 0.00125
    lindex [run_post ratiox.tcl $dir] 0
} -result 1

# a table of named columns, one row per sample time
proc write_columns {path names times body} {
    set channel [open $path w]
    puts $channel " time [join $names { }]"
    foreach t $times {
        puts $channel " [format %.9e $t] [join [lmap v [apply [list t $body] $t] {format %.9e $v}] { }]"
    }
    close $channel
}

proc span {start stop step} {
    set result {}
    set count [expr {int(round(($stop - $start) / $step))}]
    for {set i 0} {$i <= $count} {incr i} {
        lappend result [expr {$start + $i * $step}]
    }
    return $result
}

# start-up: bias 10 uA approaching with tau 2 us after the ramp (5.99 us to 5%),
# or a start-up branch that lets go 10 us after the ramp
proc startup_tables {dir fast_kind slow_kind} {
    foreach ramp {1e-6 1e-3} kind [list $fast_kind $slow_kind] {
        set times [span 0 [expr {$ramp + 30e-6}] [expr {$ramp / 5000 + 20e-9}]]
        if {$kind eq "slow_bias"} {
            set body "list \[expr {\$t < $ramp ? 0.0 : 1e-5 * (1 - exp(-(\$t - $ramp) / 2e-6))}\] 1e-7 \[expr {\$t < 0.5e-3 ? 1.5e-3 : 1e-3}\] 1e-5"
        } elseif {$kind eq "stuck"} {
            set body "list 1e-5 4e-6 1e-3 1e-5"
        } elseif {$kind eq "late_branch"} {
            set body "list 1e-5 \[expr {\$t < $ramp + 10e-6 ? 5e-6 : 1e-7}\] \[expr {\$t < 0.5e-3 ? 1.5e-3 : 1e-3}\] 1e-5"
        } else {
            set body "list 0.0 1e-7 1e-3 1e-5"
        }
        write_columns [file join $dir startup_$ramp] {ib istart idd ib_op} $times $body
    }
}

test startup-1 {slow bias on the fast ramp, late branch on the slow ramp} -body {
    set dir [makeDirectory startup_a]
    startup_tables $dir slow_bias late_branch
    lassign [run_post startup.tcl $dir] status figures
    list $status [near [dict get $figures t_fast_us] [expr {2 * log(20)}] 0.05] \
        [near [dict get $figures t_slow_us] 10.0 0.3] [near [dict get $figures t_us] 10.0 0.3] \
        [near [dict get $figures ipeak_ratio] 1.5 0.001]
} -result {0 1 1 1 1}

test startup-2 {the same ramps swapped: the worse is still taken} -body {
    set dir [makeDirectory startup_b]
    startup_tables $dir late_branch slow_bias
    lassign [run_post startup.tcl $dir] status figures
    list $status [near [dict get $figures t_fast_us] 10.0 0.3] \
        [near [dict get $figures t_slow_us] [expr {2 * log(20)}] 0.3] [near [dict get $figures t_us] 10.0 0.3]
} -result {0 1 1 1}

# a run that ends outside the band reports its whole length, over the 20 us row
test startup-3 {a bias that never starts gives the run length and no settling} -body {
    set dir [makeDirectory startup_dead]
    startup_tables $dir dead dead
    lassign [run_post startup.tcl $dir] status figures
    list $status [dict get $figures settled_fast] [dict get $figures settled_slow] \
        [near [dict get $figures t_us] 30.0 0.1]
} -result {0 0 0 1}

test startup-4 {a start-up branch that never lets go, on the slow ramp only} -body {
    set dir [makeDirectory startup_stuck]
    startup_tables $dir slow_bias stuck
    lassign [run_post startup.tcl $dir] status figures
    list $status [dict get $figures settled_fast] [dict get $figures settled_slow] \
        [near [dict get $figures t_us] 30.0 0.1]
} -result {0 1 0 1}

# coretran: 0.25 V/V with a 1 mV bump at zero over a 2fc ripple
test coretran-1 {known gain and nonlinearity} -body {
    set dir [makeDirectory coretran_run]
    foreach fraction {-0.75 -0.375 0 0.375 0.75} {
        set level [expr {0.25 * $fraction * 0.2 + ($fraction == 0 ? 1e-3 : 0.0)}]
        write_columns [file join $dir coretran_$fraction] {output} [span 0 22e-6 20e-9] \
            "list \[expr {$level + 0.02 * sin(2 * \$::pi * 1e5 * \$t)}\]"
    }
    lassign [run_post coretran.tcl $dir] status figures
    list $status [near [dict get $figures core_gain] 0.25 1e-4] \
        [near [dict get $figures core_nl_pct] [expr {100 * 0.8e-3 / 0.05}] 0.01] \
        [near [dict get $figures core_offset_v] 1e-3 1e-5]
} -result {0 1 1 1}

test coretran-2 {a missing step fails} -body {
    set dir [makeDirectory coretran_missing]
    lindex [run_post coretran.tcl $dir] 0
} -result 1

test coretran-3 {a run shorter than its start-up and one cycle fails} -body {
    set dir [makeDirectory coretran_short]
    foreach fraction {-0.75 -0.375 0 0.375 0.75} {
        write_columns [file join $dir coretran_$fraction] {output} [span 0 20e-6 20e-9] \
            "list \[expr {0.05 * $fraction}\]"
    }
    lindex [run_post coretran.tcl $dir] 0
} -result 1

# stab: two-pole loops, 40 points a decade
proc loop_table {path a0 p1 p2} {
    set channel [open $path w]
    puts $channel " frequency loop_mag loop_phase"
    for {set k 0} {$k <= 360} {incr k} {
        set f [expr {10.0 ** ($k / 40.0)}]
        set mag [expr {$a0 / sqrt((1 + ($f / $p1) ** 2) * (1 + ($f / $p2) ** 2))}]
        set phase [expr {-(atan($f / $p1) + atan($f / $p2)) * 180 / $::pi}]
        puts $channel " $f $mag $phase"
    }
    close $channel
}

# 51.8 deg where the second pole sits at the single-pole crossing, about 76 deg at 4x
proc stab_tables {dir cm_one cm_zero} {
    loop_table [file join $dir stab_dm_1] 1000 1 1000
    loop_table [file join $dir stab_dm_0] 1000 1 4000
    loop_table [file join $dir stab_cm_1] 1000 1 $cm_one
    loop_table [file join $dir stab_cm_0] 1000 1 $cm_zero
    loop_table [file join $dir stab_amp_1] 1e5 100 1e9
    loop_table [file join $dir stab_amp_0] 1e4 100 1e9
    loop_table [file join $dir stab_lpf] 1000 1 2000
    loop_table [file join $dir stab_dm_x] 1000 1 2000
    loop_table [file join $dir stab_cm_x] 1000 1 4000
    loop_table [file join $dir stab_amp_x] 5e4 100 1e9
    loop_table [file join $dir stab_servo_x] 1000 1 1e6
}

test stab-1 {margins, A0 and GBW of known loops, the worse CM range taken} -body {
    set dir [makeDirectory stab_a]
    stab_tables $dir 1000 4000
    lassign [run_post stab.tcl $dir] status figures
    list $status [near [dict get $figures pm_hi_deg] 51.83 0.3] \
        [near [dict get $figures pm_lo_deg] 76.3 0.5] [near [dict get $figures pm_cm_deg] 51.83 0.3] \
        [near [dict get $figures a0_db] 80.0 0.01] [near [dict get $figures gbw_mhz] 1.0 0.02] \
        [near [dict get $figures lpf_crossing_mhz] 9.10e-4 1e-5] \
        [near [dict get $figures pm_x_deg] 65.5 1.0] [near [dict get $figures gbw_x_50k_mhz] 5.0 0.01] \
        [near [dict get $figures pm_servo_deg] 89.9 0.2] [near [dict get $figures servo_crossing_hz] 1000 20]
} -result {0 1 1 1 1 1 1 1 1 1 1}

test stab-2 {CM ranges swapped} -body {
    set dir [makeDirectory stab_b]
    stab_tables $dir 4000 1000
    lassign [run_post stab.tcl $dir] status figures
    list $status [near [dict get $figures pm_cm_deg] 51.83 0.3]
} -result {0 1}

test stab-3 {a loop that never crosses unity fails} -body {
    set dir [makeDirectory stab_c]
    stab_tables $dir 1000 1000
    loop_table [file join $dir stab_lpf] 1e-3 1 2000
    lindex [run_post stab.tcl $dir] 0
} -result 1

# coreop: two peak states, the conducting tail device swapping between them
proc coreop_tables {dir first second} {
    set channel [open [file join $dir coreop_balance] w]
    puts $channel " vdd itail_ua vov_tail vov_quad xcm ycm idd_ma out_balance"
    puts $channel " 3.0 100.0 0.2 0.16 1.0 1.6 0.3 0.0"
    close $channel
    set channel [open [file join $dir coreop_peaks] w]
    puts $channel " vdd tail_i1 tail_i2 tail_vsd1 tail_vsd2 tail_vdss1 tail_vdss2 quad1 quad2 quad3 quad4 source_vsd carrier triode1 triode2"
    puts $channel " 3.0 $first"
    puts $channel " 3.0 $second"
    close $channel
}

set state_a "80e-6 20e-6 0.50 0.60 0.20 0.10 1.3 1.2 1.4 1.5 0.50 0.12 0.8 1.7"
set state_b "10e-6 90e-6 0.70 0.40 0.10 0.25 1.1 1.3 1.3 1.3 0.45 0.10 1.6 0.3"

foreach {order first second} [list 1 $state_a $state_b 2 $state_b $state_a] {
    test coreop-$order "conducting device and worst cases, order $order" -body {
        set dir [makeDirectory coreop_run$order]
        coreop_tables $dir $first $second
        lassign [run_post coreop.tcl $dir] status figures
        list $status [dict get $figures tail_split_peak] [dict get $figures tail_sat_margin_v] \
            [dict get $figures tail_vsd_peak_v] [dict get $figures tail_vsd_over_vovt] \
            [dict get $figures vy_over_2vovt] [dict get $figures quad_sat_margin_v] \
            [dict get $figures ytriode_vov_min_v] [dict get $figures tail_source_vsd_v]
    } -result {0 0.9000 0.1500 0.4000 2.0000 0.3000 1.1000 0.3000 0.4500}
}

test coreop-3 {a state with no tail current fails} -body {
    set dir [makeDirectory coreop_dead]
    coreop_tables $dir "0 0 0.5 0.6 0.2 0.1 1.3 1.2 1.4 1.5 0.5 0.12 0.8 1.7" $state_a
    lindex [run_post coreop.tcl $dir] 0
} -result 1

# range: a shared pole of 0.3 ms, switches at 2 and 4 ms, 6 ms runs. Order 1
# goes 0.55 V, 0.1375 V and back, order 2 the other way round; range_x goes
# 0.1375 V, 0.55 V and back.
proc range_reading {dir held switched} {
    set shape {expr {($t < 2e-3 ? %1$s : $t < 4e-3 ? %2$s + (%1$s - %2$s) * exp(-($t - 2e-3) / 3e-4) : \
        %1$s + (%2$s - %1$s) * exp(-($t - 4e-3) / 3e-4)) + 0.01 * sin(2 * $::pi * 1e5 * $t)}}
    write_reading [file join $dir range.dat] 6e-3 [format $shape $held $switched]
    write_reading [file join $dir range_x.dat] 6e-3 [format $shape 0.1375 0.55]
}

# to 1% of the final: tau ln(0.4125 / 0.001375) toward 0.1375 V, tau ln(0.4125 / 0.0055)
# toward 0.55 V, plus at most one period of averaging
foreach {order held switched} {1 0.55 0.1375 2 0.1375 0.55} {
    test range-$order "settling after each switch, order $order" -body {
        set dir [makeDirectory range_run$order]
        range_reading $dir $held $switched
        lassign [run_post range.tcl $dir] status figures
        set down [expr {0.3 * log(300)}]
        set up [expr {0.3 * log(75)}]
        set t_to [dict get $figures t_to_lo_ms]
        set t_from [dict get $figures t_from_lo_ms]
        set expect_to [expr {$held > $switched ? $down : $up}]
        set expect_from [expr {$held > $switched ? $up : $down}]
        list $status [expr {$t_to >= $expect_to && $t_to < $expect_to + 0.02}] \
            [expr {$t_from >= $expect_from && $t_from < $expect_from + 0.02}] \
            [expr {[dict get $figures t_switch_ms] == max($t_to, $t_from, [dict get $figures t_to_x_ms], [dict get $figures t_from_x_ms])}] \
            [near [dict get $figures final_to_lo_v] $switched 1e-4] \
            [near [dict get $figures ratio_switched] [expr {$held / $switched}] 1e-3] \
            [near [dict get $figures ratio_x_switched] 4.0 0.001] \
            [expr {[dict get $figures t_to_x_ms] >= $up && [dict get $figures t_to_x_ms] < $up + 0.02}] \
            [expr {[dict get $figures t_from_x_ms] >= $down && [dict get $figures t_from_x_ms] < $down + 0.02}]
    } -result {0 1 1 1 1 1 1 1 1}
}

test range-3 {a run cut short fails} -body {
    set dir [makeDirectory range_short]
    range_reading $dir 0.55 0.1375
    write_reading [file join $dir range.dat] 5.5e-3 {expr {$t < 2e-3 ? 0.55 : 0.1375 + 0.4125 * exp(-($t - 2e-3) / 3e-4)}}
    lindex [run_post range.tcl $dir] 0
} -result 1

test range-4 {a missing table fails} -body {
    lindex [run_post range.tcl [makeDirectory range_missing]] 0
} -result 1

test range-6 {a missing range-x table fails} -body {
    set dir [makeDirectory range_half]
    range_reading $dir 0.55 0.1375
    file delete [file join $dir range_x.dat]
    lindex [run_post range.tcl $dir] 0
} -result 1

test range-5 {garbled table fails} -body {
    set dir [makeDirectory range_garbled]
    range_reading $dir 0.55 0.1375
    file copy -force [file join $root tests cases table_garbled.dat] [file join $dir range.dat]
    lindex [run_post range.tcl $dir] 0
} -result 1


# noise: two devices with their parts, the filter's at 3 or 4 parts in 5
proc noise_parts {dir filter front total} {
    set channel [open [file join $dir noise_parts] w]
    puts $channel "frequency = 5.000000e+04"
    puts $channel "gain_peak = 2.000000e+00"
    puts $channel "inoise_spectrum = [expr {$total / 2}]"
    puts $channel "onoise_spectrum = $total"
    puts $channel "onoise_n.xdut.xlpf.xamp.xm1.nsg13_hv_pmos = $filter"
    puts $channel "onoise_n.xdut.xlpf.xamp.xm1.nsg13_hv_pmos_idid = [expr {0.9 * $filter}]"
    puts $channel "onoise_n.xfix.xarm1.nr1 = $front"
    puts $channel "onoise_n.xfix.xarm1.nr1_body thermal noise = [expr {0.9 * $front}]"
    close $channel
}

foreach {order filter front} {1 3e-8 4e-8 2 4e-8 3e-8} {
    test noise-$order "filter and front-end shares, order $order" -body {
        set dir [makeDirectory noise_run$order]
        noise_parts $dir $filter $front 5e-8
        lassign [run_post noise.tcl $dir] status figures
        list $status [near [dict get $figures filter_share_nv] [expr {1e9 * $filter / 2}] 1e-3] \
            [near [dict get $figures front_share_nv] [expr {1e9 * $front / 2}] 1e-3] \
            [near [dict get $figures parts_total_nv] 25.0 1e-3]
    } -result {0 1 1 1}
}

test noise-3 {parts that do not add up to the total fail} -body {
    set dir [makeDirectory noise_short]
    noise_parts $dir 3e-8 4e-8 1e-7
    lindex [run_post noise.tcl $dir] 0
} -result 1

test noise-4 {a missing parts file fails} -body {
    lindex [run_post noise.tcl [makeDirectory noise_missing]] 0
} -result 1

test noise-5 {a garbled line fails} -body {
    set dir [makeDirectory noise_garbled]
    noise_parts $dir 3e-8 4e-8 5e-8
    set channel [open [file join $dir noise_parts] a]
    puts $channel "onoise_n.xdut.xlpf.xamp.xm2.nsg13_hv_pmos = 2.0e-0x8"
    close $channel
    lindex [run_post noise.tcl $dir] 0
} -result 1

# phtrim: lags of atan(omega r (c0 + code cu)) with r = 101 kohm, c0 = 500 fF and
# cu = 360 fF, plus an optional bump on one code; node tables with a dip inside a
# code edge and steady extremes elsewhere
proc phtrim_tables {dir bump_code bump low_file high_file} {
    set omega [expr {2 * $::pi * 50e3}]
    set channel [open [file join $dir phtrim_ac] w]
    puts $channel " frequency code lag_trim lag_y"
    for {set code 31} {$code >= 0} {incr code -1} {
        set lag [expr {atan($omega * 101e3 * (5e-13 + $code * 3.6e-13)) * 180 / $::pi}]
        if {$code == $bump_code} {
            set lag [expr {$lag + $bump}]
        }
        puts $channel [format " 5e4 %d %.9e %.9e" $code [expr {$lag + 0.2}] $lag]
    }
    close $channel
    set channel [open [file join $dir phtrim_r] w]
    puts $channel " frequency rtrim"
    puts $channel " 1 1.0e5"
    close $channel
    set names {carpt carnt platep4 platep3 platep2 platep1 platep0 platen4 platen3 platen2 platen1 platen0}
    foreach cm {0.9 1.4} {
        set channel [open [file join $dir phtrim_tran_$cm] w]
        puts $channel " time $names"
        for {set i 0} {$i <= 145} {incr i} {
            set t [expr {$i * 1e-6}]
            set row [lrepeat 12 1.0]
            if {$cm eq $low_file} {
                # a dip on platep4 just after the 105 us edge, a steady low on platen0
                if {$i == 106} {lset row 2 -0.05}
                if {$i == 20} {lset row 11 0.2}
            }
            if {$cm eq $high_file && $i == 70} {
                lset row 0 1.9
            }
            puts $channel " $t $row"
        }
        close $channel
    }
}

test phtrim-1 {angles, steps and the fitted lag network} -body {
    set dir [makeDirectory phtrim_run]
    phtrim_tables $dir -1 0 0.9 1.4
    lassign [run_post phtrim.tcl $dir] status figures
    set omega [expr {2 * $::pi * 50e3}]
    set lag0 [expr {atan($omega * 101e3 * 5e-13) * 180 / $::pi}]
    set lag31 [expr {atan($omega * 101e3 * (5e-13 + 31 * 3.6e-13)) * 180 / $::pi}]
    set lag30 [expr {atan($omega * 101e3 * (5e-13 + 30 * 3.6e-13)) * 180 / $::pi}]
    set lag1 [expr {atan($omega * 101e3 * (5e-13 + 3.6e-13)) * 180 / $::pi}]
    list $status [near [dict get $figures lag0_deg] $lag0 1e-4] \
        [near [dict get $figures span_deg] [expr {$lag31 - $lag0}] 1e-4] \
        [near [dict get $figures step_max_deg] [expr {$lag1 - $lag0}] 1e-4] \
        [near [dict get $figures step_min_deg] [expr {$lag31 - $lag30}] 1e-4] \
        [near [dict get $figures r_ohm] 101e3 0.1] \
        [near [dict get $figures c0_f] 5e-13 2e-15] [near [dict get $figures cu_f] 3.6e-13 1e-15] \
        [expr {[dict get $figures fit_error_deg] < 0.01}] \
        [near [dict get $figures lag0_core_deg] -0.2 1e-4]
} -result {0 1 1 1 1 1 1 1 1 1}

foreach {order low_file high_file} {1 0.9 1.4 2 1.4 0.9} {
    test phtrim-node-$order "node extremes over both runs, order $order" -body {
        set dir [makeDirectory phtrim_nodes$order]
        phtrim_tables $dir 20 0.8 $low_file $high_file
        lassign [run_post phtrim.tcl $dir] status figures
        list $status [dict get $figures platep4_min_v] [dict get $figures platen0_min_v] \
            [dict get $figures carpt_max_v] [dict get $figures switched_min_v] \
            [dict get $figures steady_min_v] [dict get $figures steady_max_v] \
            [expr {[dict get $figures step_max_deg] > 1.3}] [expr {[dict get $figures step_min_deg] < 0}]
    } -result {0 -0.0500 0.2000 1.9000 -0.0500 0.2000 1.9000 1 1}
}

test phtrim-2 {a missing code fails} -body {
    set dir [makeDirectory phtrim_short]
    phtrim_tables $dir -1 0 0.9 1.4
    set channel [open [file join $dir phtrim_ac] r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set channel [open [file join $dir phtrim_ac] w]
    puts $channel [join [lrange $lines 0 end-1] \n]
    close $channel
    lindex [run_post phtrim.tcl $dir] 0
} -result 1

test phtrim-3 {a missing transient table fails} -body {
    set dir [makeDirectory phtrim_notran]
    phtrim_tables $dir -1 0 0.9 1.4
    file delete [file join $dir phtrim_tran_1.4]
    lindex [run_post phtrim.tcl $dir] 0
} -result 1

test phtrim-4 {a garbled resistance fails} -body {
    set dir [makeDirectory phtrim_garbled]
    phtrim_tables $dir -1 0 0.9 1.4
    set channel [open [file join $dir phtrim_r] w]
    puts $channel " frequency rtrim"
    puts $channel " 1 1.0e5x"
    close $channel
    lindex [run_post phtrim.tcl $dir] 0
} -result 1

cleanupTests
