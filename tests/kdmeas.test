package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require kdmeas

# sampled waveforms
proc wave {body count stop} {
    set times {}
    set values {}
    for {set i 0} {$i <= $count} {incr i} {
        set t [expr {$stop * $i / double($count)}]
        lappend times $t
        lappend values [apply [list t $body] $t]
    }
    return [list $times $values]
}

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

set cases [file join $root tests cases]

test read_table-1 {header and columns} -body {
    set table [kdmeas::read_table [file join $cases table_good.dat]]
    list [dict keys $table] [kdmeas::column $table v(out)]
} -result {{time v(out) v(ref)} {1.5 1.25 1.0}}

test read_table-2 {missing file fails} -body {
    kdmeas::read_table [file join $cases no_such_table.dat]
} -returnCodes error -match glob -result {kdmeas: no table at *}

test read_table-3 {garbled number fails} -body {
    kdmeas::read_table [file join $cases table_garbled.dat]
} -returnCodes error -match glob -result {*is not a number}

test read_table-4 {ragged row fails} -body {
    kdmeas::read_table [file join $cases table_ragged.dat]
} -returnCodes error -match glob -result {*fields, not 3}

test read_table-5 {no header fails} -body {
    kdmeas::read_table [file join $cases table_noheader.dat]
} -returnCodes error -match glob -result {*no header*}

test read_table-6 {unknown column fails} -body {
    kdmeas::column [kdmeas::read_table [file join $cases table_good.dat]] v(gp)
} -returnCodes error -match glob -result {kdmeas: no column*}

test cycle_average-1 {offset sine averages to its offset} -body {
    lassign [wave {expr {0.3 + sin(2 * acos(-1) * 5e4 * $t)}} 20000 1e-3] times values
    near [kdmeas::cycle_average $times $values 1e-3 2e-5 10] 0.3 1e-6
} -result 1

test cycle_average-2 {squared sine averages to half its peak} -body {
    lassign [wave {expr {2.0 * sin(2 * acos(-1) * 5e4 * $t) ** 2}} 20000 1e-3] times values
    near [kdmeas::cycle_average $times $values 1e-3 2e-5 10] 1.0 1e-4
} -result 1

test cycle_average-3 {window before the first sample fails} -body {
    lassign [wave {expr {$t}} 100 1e-4] times values
    kdmeas::cycle_average $times $values 1e-4 2e-5 10
} -returnCodes error -match glob -result {*outside the waveform}

test cycle_average-4 {unequal lists fail} -body {
    kdmeas::cycle_average {0 1 2} {0 1} 2 1 1
} -returnCodes error -match glob -result {*equal time and value lists*}

test cycle_means-1 {per-period means follow a ramp} -body {
    lassign [wave {expr {$t + 0.5 * sin(2 * acos(-1) * $t)}} 4000 4.0] times values
    set means [kdmeas::cycle_means $times $values 0 1.0]
    lmap {stop mean} $means {format %.4f $mean}
} -result {0.5000 1.5000 2.5000 3.5000}

# a single pole of 0.3 ms toward a final value, with the carrier's ripple
proc approach_wave {start final} {
    wave [format {expr {%s + (%s - %s) * exp(-$t / 3e-4) + 0.02 * cos(2 * acos(-1) * 1e5 * $t)}} \
        $final $start $final] 30000 6e-4
}

test approach-1 {three back-to-back window means, oldest first} -body {
    lassign [wave {expr {$t / 1e-4 + 0.5 * sin(2 * acos(-1) * 5e4 * $t)}} 8000 4e-4] times values
    lmap mean [kdmeas::approach $times $values 3.5e-4 2e-5 5] {format %.4f $mean}
} -result {1.0000 2.0000 3.0000}

test approach-2 {windows before the waveform fail} -body {
    lassign [approach_wave 0 1] times values
    kdmeas::approach $times $values 2e-4 2e-5 5
} -returnCodes error -match glob -result {*outside the waveform}

test pole_final-1 {rising approach extrapolates to its final value} -body {
    lassign [approach_wave 0 0.7] times values
    set means [kdmeas::approach $times $values 6e-4 2e-5 5]
    set ratio [kdmeas::pole_ratio [list $means]]
    list [near $ratio [expr {exp(-1e-4 / 3e-4)}] 1e-6] [near [kdmeas::pole_final $means $ratio] 0.7 1e-6] \
        [near [lindex $means 2] 0.7 1e-2]
} -result {1 1 0}

test pole_final-2 {falling approach keeps its sign} -body {
    lassign [approach_wave 0.9 -0.2] times values
    set means [kdmeas::approach $times $values 6e-4 2e-5 5]
    format %.6f [kdmeas::pole_final $means [kdmeas::pole_ratio [list $means]]]
} -result -0.200000

test pole_ratio-1 {pooled ratio of unequal steps is the same in either order} -body {
    lassign [approach_wave 0 0.7] times values
    set large [kdmeas::approach $times $values 6e-4 2e-5 5]
    lassign [approach_wave 0.5 0.45] times values
    set small [kdmeas::approach $times $values 6e-4 2e-5 5]
    set forward [kdmeas::pole_ratio [list $large $small]]
    set reverse [kdmeas::pole_ratio [list $small $large]]
    list [near $forward $reverse 1e-12] [format %.6f $forward]
} -result [list 1 [format %.6f [expr {exp(-1.0 / 3)}]]]

test pole_ratio-2 {a growing approach is no settling pole} -body {
    kdmeas::pole_ratio {{0 1 3}}
} -returnCodes error -match glob -result {*not a settling single pole}

test pole_ratio-3 {approaches that never move fail} -body {
    kdmeas::pole_ratio {{0.5 0.5 0.5}}
} -returnCodes error -match glob -result {*no approach moves*}

test pole_final-3 {garbled window mean fails} -body {
    kdmeas::pole_final {0.1 nan? 0.3} 0.5
} -returnCodes error -match glob -result {*is not a number}

test pole_final-4 {two means are no approach} -body {
    kdmeas::pole_final {0.1 0.2} 0.5
} -returnCodes error -match glob -result {*three window means*}

test linfit-1 {exact line} -body {
    set fit [kdmeas::linfit {-2 -1 0 1 2} {-5 -3 -1 1 3}]
    list [dict get $fit slope] [dict get $fit intercept]
} -result {2.0 -1.0}

test linfit-2 {equal x values fail} -body {
    kdmeas::linfit {1 1 1} {1 2 3}
} -returnCodes error -match glob -result {*all x values are equal}

test nonlinearity-1 {bump at zero: 0.8 of the bump over slope times FS} -body {
    near [kdmeas::nonlinearity_pct {-0.75 -0.375 0 0.375 0.75} \
        {-0.75 -0.375 0.01 0.375 0.75} 1.0] 0.8 1e-9
} -result 1

test nonlinearity-2 {sign of the slope does not matter} -body {
    near [kdmeas::nonlinearity_pct {-0.75 -0.375 0 0.375 0.75} \
        {0.75 0.375 0.01 -0.375 -0.75} 1.0] 0.8 1e-9
} -result 1

test nonlinearity-3 {full scale scales the figure} -body {
    near [kdmeas::nonlinearity_pct {-0.75 -0.375 0 0.375 0.75} \
        {-0.75 -0.375 0.01 0.375 0.75} 2.0] 0.4 1e-9
} -result 1

test nonlinearity-4 {a flat line fails} -body {
    kdmeas::nonlinearity_pct {-1 0 1} {0.2 0.2 0.2} 1.0
} -returnCodes error -match glob -result {*zero slope*}

test last_exit-1 {undershoot leaves through the low edge} -body {
    kdmeas::last_exit {0 1 2 3 4 5} {0 0.5 1.2 0.98 1.0 1.0} 0.99 1.01
} -result 3.5

test last_exit-2 {overshoot leaves through the high edge} -body {
    kdmeas::last_exit {0 1 2 3 4 5} {2 1.5 0.8 1.02 1.0 1.0} 0.99 1.01
} -result 3.5

test last_exit-3 {ending outside the band fails} -body {
    kdmeas::last_exit {0 1 2} {0 0.5 0.9} 0.99 1.01
} -returnCodes error -match glob -result {*ends outside the band*}

test last_exit-4 {never outside gives the first time} -body {
    kdmeas::last_exit {2 3 4} {1 1 1} 0.99 1.01
} -result 2

test settle_time-1 {first-order step settles to 1% in 4.6 tau} -body {
    lassign [wave {expr {$t < 1e-4 ? 0.0 : 1 - exp(-($t - 1e-4) / 2e-4)}} 20000 2e-3] times values
    set settle [kdmeas::settle_time $times $values 1e-4 [lindex $values end] 0.01]
    near $settle [expr {2e-4 * log(100)}] 2e-6
} -result 1

test settle_time-2 {falling step settles alike} -body {
    lassign [wave {expr {$t < 1e-4 ? 1.0 : exp(-($t - 1e-4) / 2e-4) - 1}} 20000 2e-3] times values
    set settle [kdmeas::settle_time $times $values 1e-4 [lindex $values end] 0.01]
    near $settle [expr {2e-4 * log(100)}] 2e-6
} -result 1

test settle_time-3 {zero final value fails} -body {
    kdmeas::settle_time {0 1 2} {1 0 0} 0 0 0.01
} -returnCodes error -match glob -result {*final value is zero*}

# a pole of 0.2 ms from 0.1 ms on, with ripple at twice the 50 kHz carrier
proc settling_wave {start final} {
    wave [format {expr {$t < 1e-4 ? %s : %s + (%s - %s) * exp(-($t - 1e-4) / 2e-4) + 0.05 * sin(2 * acos(-1) * 1e5 * $t)}} \
        $start $final $start $final] 40000 2e-3
}

test mean_settling-1 {rising step: tau ln 100, late by at most one period} -body {
    lassign [settling_wave 0 0.8] times values
    set settle [kdmeas::mean_settling $times $values 1e-4 2e-3 2e-5 0.8 0.01]
    list [expr {$settle >= 2e-4 * log(100)}] [expr {$settle < 2e-4 * log(100) + 2e-5}]
} -result {1 1}

test mean_settling-2 {falling step of a quarter: tau ln 300} -body {
    lassign [settling_wave 0.8 0.2] times values
    set settle [kdmeas::mean_settling $times $values 1e-4 2e-3 2e-5 0.2 0.01]
    list [expr {$settle >= 2e-4 * log(300)}] [expr {$settle < 2e-4 * log(300) + 2e-5}]
} -result {1 1}

test mean_settling-3 {periods after t_end are left out} -body {
    lassign [wave {expr {$t < 1e-4 ? 0.0 : $t < 1.5e-3 ? 0.8 - 0.8 * exp(-($t - 1e-4) / 2e-4) : 0.0}} 40000 2e-3] times values
    set settle [kdmeas::mean_settling $times $values 1e-4 1.5e-3 2e-5 0.8 0.01]
    list [expr {$settle >= 2e-4 * log(100)}] [expr {$settle < 2e-4 * log(100) + 2e-5}]
} -result {1 1}

test mean_settling-4 {a waveform that ends before t_end fails} -body {
    lassign [settling_wave 0 0.8] times values
    kdmeas::mean_settling $times $values 1e-4 2.1e-3 2e-5 0.8 0.01
} -returnCodes error -match glob -result {*ends at 0.002 s, before 2.1e-3 s}

test mean_settling-5 {a reading outside the band at t_end fails} -body {
    lassign [settling_wave 0 0.8] times values
    kdmeas::mean_settling $times $values 1e-4 2e-3 2e-5 0.9 0.01
} -returnCodes error -match glob -result {*ends outside the band*}

test mean_settling-6 {a garbled time axis fails} -body {
    kdmeas::mean_settling {0 1e-5 bad 3e-5} {0 1 1 1} 0 3e-5 1e-5 1 0.01
} -returnCodes error -match glob -result {*not ascending*}

test worst-1 {largest in either order} -body {
    list [kdmeas::worst {3.5 1.25}] [kdmeas::worst {1.25 3.5}] [kdmeas::worst {-5 -1}]
} -result {3.5 3.5 -1}

test worst-2 {a word in the list fails} -body {
    kdmeas::worst {1.0 nan? 2.0}
} -returnCodes error -match glob -result {*is not a number}

test worst-3 {empty list fails} -body {
    kdmeas::worst {}
} -returnCodes error -match glob -result {*nothing to choose*}

test least-1 {smallest in either order} -body {
    list [kdmeas::least {3.5 1.25}] [kdmeas::least {1.25 3.5}] [kdmeas::least {-5 -1}]
} -result {1.25 1.25 -5}

# two-pole loop gain, 40 points a decade
proc two_pole {a0 p1 p2} {
    set freqs {}; set mags {}; set phases {}
    for {set k 0} {$k <= 320} {incr k} {
        set f [expr {10.0 ** ($k / 40.0)}]
        lappend freqs $f
        lappend mags [expr {$a0 / sqrt((1 + ($f / $p1) ** 2) * (1 + ($f / $p2) ** 2))}]
        lappend phases [expr {-(atan($f / $p1) + atan($f / $p2)) * 180 / acos(-1)}]
    }
    return [list $freqs $mags $phases]
}

test read_loop-1 {frequency, magnitude and phase by name, whatever the column order} -body {
    kdmeas::read_loop [file join $cases loop_good.dat]
} -result {{1 10 100} {20 2 0.2} {-10 -60 -120}}

test read_loop-2 {a missing phase column fails} -body {
    kdmeas::read_loop [file join $cases loop_nophase.dat]
} -returnCodes error -match glob -result {*loop_phase*}

test read_loop-3 {a missing table fails} -body {
    kdmeas::read_loop [file join $cases no_such_loop.dat]
} -returnCodes error -match glob -result {kdmeas: no table at *}

test phase_margin-1 {two poles, unity at 786 Hz, 51.8 deg} -body {
    lassign [kdmeas::phase_margin {*}[two_pole 1000 1 1000]] crossing margin
    list [near $crossing 786.2 3] [near $margin 51.83 0.3]
} -result {1 1}

test phase_margin-2 {one pole: about 90 deg} -body {
    lassign [kdmeas::phase_margin {*}[two_pole 1000 1 1e12]] crossing margin
    list [near $crossing 1000 5] [near $margin 90.06 0.1]
} -result {1 1}

test phase_margin-3 {a phase that starts near 180 deg is taken 360 deg lower} -body {
    lassign [two_pole 1000 1 1000] freqs mags phases
    set phases [lmap p $phases {expr {$p + 360}}]
    near [lindex [kdmeas::phase_margin $freqs $mags $phases] 1] 51.83 0.3
} -result 1

test phase_margin-4 {no crossing fails} -body {
    kdmeas::phase_margin {1 10 100} {100 50 20} {0 -10 -20}
} -returnCodes error -match glob -result {*never falls through unity}

test phase_margin-5 {a gain below unity from the start fails} -body {
    kdmeas::phase_margin {1 10 100} {0.5 0.2 0.1} {0 -10 -20}
} -returnCodes error -match glob -result {*below unity at the lowest*}

test phase_margin-6 {the first fall through unity counts, not a later one} -body {
    kdmeas::phase_margin {1 10 100 1000} {2 0.5 2 0.5} {-10 -20 -30 -170}
} -result {3.1622776601683795 165.0}

test phase_margin-7 {a margin above 180 deg fails} -body {
    kdmeas::phase_margin {1 10} {2 0.5} {30 40}
} -returnCodes error -match glob -result {*outside -180 to 180}

test phase_margin-8 {garbled sample fails} -body {
    kdmeas::phase_margin {1 10} {2 x} {0 -10}
} -returnCodes error -match glob -result {*not usable}

# quadrature: a 6 deg lag reads tan(6 deg) of the in-phase reading, 19.6 dB
test quadrature-1 {a known lag and its rejection} -body {
    set in_phase [expr {0.5 * cos(6 * acos(-1) / 180)}]
    set quadrature [expr {0.5 * sin(6 * acos(-1) / 180)}]
    lassign [kdmeas::quadrature $in_phase $quadrature] angle rejection
    list [near $angle 6.0 1e-9] [near $rejection [expr {-20 * log10(tan(6 * acos(-1) / 180))}] 1e-9]
} -result {1 1}

test quadrature-2 {a lead has the other sign and the same rejection} -body {
    lassign [kdmeas::quadrature 0.5 -0.005] angle rejection
    list [near $angle -0.5729 1e-4] [near $rejection 40.0 1e-9]
} -result {1 1}

test quadrature-3 {no in-phase reading fails} -body {
    kdmeas::quadrature 0 0.1
} -returnCodes error -match glob -result {*no in-phase reading}

test quadrature-4 {a garbled reading fails} -body {
    kdmeas::quadrature 0.5 1e-3x
} -returnCodes error -match glob -result {*not a number}

test nearest-1 {the nearest of rising angles} -body {
    list [kdmeas::nearest {0 0.65 1.3 1.95 2.6} 1.2] [kdmeas::nearest {0 0.65 1.3 1.95 2.6} 9.0] \
        [kdmeas::nearest {0 0.65 1.3 1.95 2.6} -1.0]
} -result {2 4 0}

test nearest-2 {order does not matter, and a tie takes the lower index} -body {
    list [kdmeas::nearest {2.6 1.95 1.3 0.65 0} 1.2] [kdmeas::nearest {0 1 2} 1.5]
} -result {2 1}

test nearest-3 {nothing to choose from, or a garbled angle, fails} -body {
    list [catch {kdmeas::nearest {} 1.0}] [catch {kdmeas::nearest {0 x 2} 1.0}]
} -result {1 1}

test run_end-1 {a run that ends at t_end gives its end time} -body {
    kdmeas::run_end {0 4e-05 8e-05} 80e-6 "bench: run"
} -result 8e-05

test run_end-2 {a run that ends early or late fails, and names the run} -body {
    list [catch {kdmeas::run_end {0 4e-05 7e-05} 80e-6 "bench: run"} early] $early \
        [catch {kdmeas::run_end {0 4e-05 9e-05} 80e-6 "bench: run"}]
} -result {1 {bench: run ends at 7e-05 s, not 80e-6 s} 1}

test run_end-3 {an empty or garbled time axis fails} -body {
    list [catch {kdmeas::run_end {} 80e-6 run}] [catch {kdmeas::run_end {0 x} 80e-6 run}]
} -result {1 1}

cleanupTests
