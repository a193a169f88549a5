package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

# a bench's log at a corner, as signoff sim leaves it under RUNS
proc bench_log {runs bench corner log values} {
    set dir [file join $runs $bench $corner spec $bench $corner]
    file mkdir $dir
    set channel [open [file join $dir $log] w]
    foreach {name value} $values {
        puts $channel "$name = $value"
    }
    close $channel
}

# swings: 1.0 V at tt, +27% for the small arms, +21% at 1.1 V, +10% for the
# carrier alone; 1.335 V cold (-0.5%/K over 67 K), 0.51 V hot (-0.5%/K over
# 98 K), 0.94 and 1.06 V at the supply's ends (+20%/V)
proc fill_runs {runs} {
    foreach {corner swing} {tt 1.0 tt_cold 1.335 tt_hot 0.51 tt_low 0.94 tt_high 1.06} {
        bench_log $runs gain $corner run.log [list swing_1 $swing swing_2 [expr {1.27 * $swing}] \
            swing_3 [expr {1.21 * $swing}] swing_4 [expr {1.10 * $swing}] arm_kohm_1 1.0 arm_kohm_2 0.35]
    }
    foreach {corner net} {tt 4.8 ss_cold 5.1 ss_hot 6.0 ff_hot 4.7} {
        set values {}
        foreach name {bridge amplifier xatten xshift feed trim yatten yshift tail signal carrier} {
            lappend values lag_$name 1.0
        }
        bench_log $runs lag $corner run.log [concat $values [list lag_net $net]]
    }
    foreach {corner step} {tt 0.65 ss_cold 0.78 ss_hot 0.80 ff_hot 0.53} {
        set values {}
        for {set code 0} {$code < 32} {incr code} {
            lappend values angle_${code}_deg [expr {$code * $step}]
        }
        bench_log $runs phtrim $corner post.log $values
    }
}

proc table {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

test figures-1 {coefficients of known swings, stage lags and trim angles} -body {
    set runs [makeDirectory figure_runs]
    set out [makeDirectory figure_out]
    fill_runs $runs
    exec tclsh [file join $::root doc figures.tcl] $runs $out "test run"
    set gain [table [file join $out gain.txt]]
    set lag [table [file join $out lag.txt]]
    set trim [table [file join $out trim.txt]]
    list [string match "*test run*" $gain] \
        [regexp {1\.000 kohm arms +133\.33} $gain] [regexp {\+27\.0%; Rf/\(Rin \+ R/2\) gives \+27\.7%} $gain] \
        [regexp {\+21\.00% \(1\.1 squared} $gain] [regexp {\+1\.000% per % of carrier} $gain] \
        [regexp {27 C +-0\.375% per K} $gain] [regexp {125 C +-0\.500% per K} $gain] \
        [regexp {\+20\.00% per V} $gain] [regexp {net +4\.800 +5\.100 +6\.000 +4\.700} $lag] \
        [regexp {\n31 +20\.150 +24\.180 +24\.800 +16\.430} $trim]
} -result {1 1 1 1 1 1 1 1 1 1}

test figures-2 {a missing corner fails} -body {
    set runs [makeDirectory figure_missing]
    set out [makeDirectory figure_missing_out]
    fill_runs $runs
    file delete -force [file join $runs gain tt_hot]
    catch {exec tclsh [file join $::root doc figures.tcl] $runs $out "test run"}
} -result 1

test figures-3 {a garbled figure fails} -body {
    set runs [makeDirectory figure_garbled]
    set out [makeDirectory figure_garbled_out]
    fill_runs $runs
    bench_log $runs lag ff_hot run.log {lag_net 4.7x}
    catch {exec tclsh [file join $::root doc figures.tcl] $runs $out "test run"}
} -result 1

cleanupTests
