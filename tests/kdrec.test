package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require kdrec

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

# count samples of a waveform at dt from 0
proc samples {body count dt} {
    set times {}
    set values {}
    for {set i 0} {$i < $count} {incr i} {
        set t [expr {$i * $dt}]
        lappend times $t
        lappend values [apply [list t $body] $t]
    }
    return [list $times $values]
}

set cases [file join $root tests cases]
set pi [expr {acos(-1)}]

test corners-1 {supply and temperature of each corner} -body {
    kdrec::corners [file join $cases kdrec_limits_good.toml]
} -result {tt {vdd 3.3 temp 27} ss_cold {vdd 3.0 temp -40}}

test corners-2 {garbled supply fails} -body {
    kdrec::corners [file join $cases kdrec_limits_garbled.toml]
} -returnCodes error -match glob -result {*vdd of corner ss_cold is '3.0V', not a number}

test corners-3 {corner without temperature fails} -body {
    kdrec::corners [file join $cases kdrec_limits_notemp.toml]
} -returnCodes error -match glob -result {*corner from line 4 has no temp}

test corners-4 {missing file fails} -body {
    kdrec::corners [file join $cases no_such.toml]
} -returnCodes error -match glob -result {kdmeas: no limits file at *}

# y = x + 0.01 x^3 + 0.02 x^2, line over |x| <= 1: slope 1.01, intercept
# 0.04 / 3; at x = 2 the residual is 0.12667, at x = -2 it is 0.00667
set xs {-2 -1 0 1 2}
set ys [lmap x $xs {expr {$x + 0.01 * $x ** 3 + 0.02 * $x ** 2}}]

test line_residuals-1 {bent line: gain, residuals in % of FS, worst} -body {
    set fit [kdrec::line_residuals $xs $ys 1 1]
    list [near [dict get $fit gain] 1.01 1e-12] \
        [near [lindex [dict get $fit residuals] 4] [expr {100 * 0.38 / 3 / 1.01}] 1e-9] \
        [near [lindex [dict get $fit residuals] 0] [expr {100 * 0.02 / 3 / 1.01}] 1e-9] \
        [near [dict get $fit worst_all] 12.54125 1e-4] \
        [near [dict get $fit worst_fit] [expr {-100 * 0.04 / 3 / 1.01}] 1e-9]
} -result {1 1 1 1 1}

test line_residuals-2 {worst found in either order} -body {
    set fit [kdrec::line_residuals [lreverse $xs] [lreverse $ys] 1 1]
    near [dict get $fit worst_all] 12.54125 1e-4
} -result 1

test line_residuals-3 {inverted readings: negative gain, residual sign follows} -body {
    set fit [kdrec::line_residuals $xs [lmap y $ys {expr {-$y}}] 1 1]
    list [near [dict get $fit gain] -1.01 1e-12] [near [dict get $fit worst_all] -12.54125 1e-4]
} -result {1 1}

test line_residuals-4 {twice the full scale halves the percentages} -body {
    near [dict get [kdrec::line_residuals $xs $ys 1 2] worst_all] 6.270627 1e-5
} -result 1

test line_residuals-5 {garbled reading fails} -body {
    kdrec::line_residuals $xs {0 1 2 3 x} 1 1
} -returnCodes error -match glob -result {*'x' is not a number}

test line_residuals-6 {unequal lists fail} -body {
    kdrec::line_residuals $xs {0 1 2} 1 1
} -returnCodes error -match glob -result {*5 inputs against 3 readings}

test line_residuals-7 {one point inside the fit range fails} -body {
    kdrec::line_residuals $xs $ys 0.5 1
} -returnCodes error -match glob -result {*two or more points*}

# 0.5 V + 0.7 V sin(100 kHz) + 10 mV cos(200 kHz), 200 samples a 10 us period
lassign [samples {expr {0.5 + 0.7 * sin(2 * $::pi * 1e5 * $t) + 0.01 * cos(2 * $::pi * 2e5 * $t)}} \
    2001 5e-8] times values

test tone-1 {DC and two tones, amplitude and phase} -body {
    set dc [kdrec::tone $times $values 0 1e-4 0]
    set first [kdrec::tone $times $values 0 1e-4 1e5]
    set second [kdrec::tone $times $values 0 1e-4 2e5]
    list [near [dict get $dc amplitude] 0.5 1e-12] \
        [near [dict get $first amplitude] 0.7 1e-9] [near [dict get $first phase_deg] -90 1e-6] \
        [near [dict get $second amplitude] 0.01 1e-9] [near [dict get $second phase_deg] 0 1e-6]
} -result {1 1 1 1 1}

test tone-2 {a window of part periods fails} -body {
    kdrec::tone $times $values 0 0.95e-4 1e5
} -returnCodes error -match glob -result {*not whole ones}

test tone-3 {a window off the samples fails} -body {
    kdrec::tone $times $values 1e-9 [expr {1e-9 + 5e-5}] 1e5
} -returnCodes error -match glob -result {*does not start and end on samples}

test tone-4 {garbled sample fails} -body {
    kdrec::tone {0 1e-6 2e-6 3e-6} {0 1 nan 0} 0 2e-6 5e5
} -returnCodes error -match glob -result {*is not a number}

test fft-1 {cosine and sine of known amplitude at bin 1} -body {
    set x [lmap n {0 1 2 3 4 5 6 7} {expr {2.0 * cos(2 * $pi * $n / 8) + 0.5 * sin(2 * $pi * 2 * $n / 8)}}]
    lassign [kdrec::fft $x] re im
    list [near [lindex $re 1] 8.0 1e-12] [near [lindex $im 1] 0.0 1e-12] \
        [near [lindex $re 2] 0.0 1e-12] [near [lindex $im 2] -2.0 1e-12] \
        [near [lindex $re 7] 8.0 1e-12] [near [lindex $re 0] 0.0 1e-12]
} -result {1 1 1 1 1 1}

test fft-2 {a count that is not a power of two fails} -body {
    kdrec::fft {1 2 3 4 5 6}
} -returnCodes error -match glob -result {*power of two*not 6}

test psd-1 {sine of known amplitude integrates to its mean square} -body {
    lassign [samples {expr {0.3 + 0.2 * sin(2 * $::pi * 625 * $t)}} 1024 1e-4] times values
    set spectrum [kdrec::psd $values 1e-4]
    # 625 Hz is bin 64 of 9.765625 Hz bins; the Hann lobe is three bins wide
    set rms [kdrec::band_rms [dict get $spectrum freqs] [dict get $spectrum psd] \
        [expr {60.5 * 9.765625}] [expr {67.5 * 9.765625}]]
    list [near $rms [expr {0.2 / sqrt(2)}] 1e-9] [near [lindex [dict get $spectrum freqs] 64] 625.0 1e-9]
} -result {1 1}

test psd-2 {white noise of known density, 4096 samples} -body {
    # Gaussian samples of sigma 0.1 at 1 ms: 2 sigma^2 dt = 2e-5 V^2/Hz one-sided
    expr {srand(7)}
    set values {}
    for {set i 0} {$i < 4096} {incr i} {
        lappend values [expr {0.1 * sqrt(-2.0 * log(1.0 - rand())) * cos(2 * $pi * rand())}]
    }
    set spectrum [kdrec::psd $values 1e-3]
    set rms [kdrec::band_rms [dict get $spectrum freqs] [dict get $spectrum psd] 10 400]
    near [expr {$rms ** 2 / 390}] 2e-5 2e-6
} -result 1

test psd-3 {garbled sample fails} -body {
    kdrec::psd {1 2 3 4 5 6 7 x} 1e-3
} -returnCodes error -match glob -result {*'x' is not a number}

test psd-4 {zero sample time fails} -body {
    kdrec::psd {1 2 3 4 5 6 7 8} 0
} -returnCodes error -match glob -result {*not positive}

# flat 2 nV/rtHz on 1 Hz bins from 0 to 100 Hz
set freqs {}
for {set k 0} {$k <= 100} {incr k} {
    lappend freqs [expr {double($k)}]
}
set flat [lrepeat 101 4e-18]

test band_rms-1 {flat density over a band with part bins at its edges} -body {
    list [near [kdrec::band_rms $freqs $flat 0.1 10] [expr {2e-9 * sqrt(9.9)}] 1e-15] \
        [near [kdrec::band_rms $freqs $flat 2.25 2.75] [expr {2e-9 * sqrt(0.5)}] 1e-15]
} -result {1 1}

test band_rms-2 {band beyond the bins fails} -body {
    kdrec::band_rms $freqs $flat 1 200
} -returnCodes error -match glob -result {*outside the bins}

test band_rms-3 {unequal spacing fails} -body {
    kdrec::band_rms {0 1 2 4} {1 1 1 1} 0 2
} -returnCodes error -match glob -result {*not equally spaced at 4 Hz}

test band_rms-4 {negative density fails} -body {
    kdrec::band_rms {0 1 2 3} {1 1 -1 1} 0 3
} -returnCodes error -match glob -result {*negative density*}

test integrate-1 {line and parabola} -body {
    list [kdrec::integrate {0 0.5 1} {0 1 2}] [near [kdrec::integrate {0 1 2 3} {0 1 4 9}] 9.5 1e-12]
} -result {1.0 1}

test integrate-2 {descending x fails} -body {
    kdrec::integrate {0 2 1} {1 1 1}
} -returnCodes error -match glob -result {*not ascending at 1}

test block_mean-1 {means of pairs} -body {
    kdrec::block_mean {1 2 3 4 5 6} 2
} -result {1.5 3.5 5.5}

test block_mean-2 {a part block fails} -body {
    kdrec::block_mean {1 2 3 4 5} 2
} -returnCodes error -match glob -result {*5 samples are not whole blocks of 2}

cleanupTests
