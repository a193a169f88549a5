package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require kdfit

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

set cases [file join $root tests cases]

# y = 0.02 + 3 x - 40 x^3 on seven points, as the core bench steps them
set xs {-0.22 -0.15 -0.075 0 0.075 0.15 0.22}
set ys [lmap x $xs {expr {0.02 + 3.0 * $x - 40.0 * $x ** 3}}]

test read_values-1 {names and numbers} -body {
    kdfit::read_values [file join $cases values_good.log] {vocm a0_1 idd}
} -result {vocm 1.20581 a0_1 126361 idd 0.00170443}

test read_values-2 {missing name fails} -body {
    kdfit::read_values [file join $cases values_good.log] {vocm a0_0}
} -returnCodes error -match glob -result {*has no value of a0_0}

test read_values-3 {garbled number fails} -body {
    kdfit::read_values [file join $cases values_garbled.log] {idd vocm}
} -returnCodes error -match glob -result {*vocm*not a number}

test read_values-4 {missing file fails} -body {
    kdfit::read_values [file join $cases no_such.log] {idd}
} -returnCodes error -match glob -result {kdmeas: no log at *}

test read_values-5 {a negative value keeps its sign} -body {
    kdfit::read_values [file join $cases dsplots_demod_ss_hot.log] {span_hi_v}
} -result {span_hi_v -0.66750}

test read_values-6 {nan fails} -body {
    kdfit::read_values [file join $cases dsplots_demod_nan.log] {span_hi_v}
} -returnCodes error -match glob -result {*span_hi_v*'nan', not a number}

test read_values-7 {a value printed twice with two values fails} -body {
    kdfit::read_values [file join $cases dsplots_demod_twice.log] {span_lo_v}
} -returnCodes error -match glob -result {*prints span_hi_v twice*}

test odd_cubic-1 {exact cubic recovered} -body {
    set fit [kdfit::odd_cubic $xs $ys]
    list [near [dict get $fit p0] 0.02 1e-12] [near [dict get $fit p1] 3.0 1e-9] \
        [near [dict get $fit p3] -40.0 1e-7]
} -result {1 1 1}

test odd_cubic-2 {even term stays out of the odd terms} -body {
    # 0.5 x^2 on symmetric points moves only the constant
    set fit [kdfit::odd_cubic $xs [lmap x $xs {expr {2.0 * $x + 0.5 * $x * $x}}]]
    list [near [dict get $fit p1] 2.0 1e-9] [near [dict get $fit p3] 0.0 1e-7] \
        [expr {[dict get $fit p0] > 0}]
} -result {1 1 1}

test odd_cubic-3 {two points fail} -body {
    kdfit::odd_cubic {0 1} {0 1}
} -returnCodes error -match glob -result {*three or more points*}

test odd_cubic-4 {repeated point fails} -body {
    kdfit::odd_cubic {0.1 0.1 0.1} {1 1 1}
} -returnCodes error -match glob -result {*do not fix a cubic}

test odd_cubic-5 {points where x and x^3 agree fail} -body {
    kdfit::odd_cubic {-1 0 1} {1 2 3}
} -returnCodes error -match glob -result {*do not fix a cubic}

test multiplier-1 {sine means give km, k3 and the offset} -body {
    # km 0.8, k3 -2, voff 1 mV, carrier 1 V: mean = 0.4 a - 0.75 a^3 + 0.001
    set means [lmap a $xs {expr {0.4 * $a - 0.75 * $a ** 3 + 0.001}}]
    set fit [kdfit::multiplier $xs $means 1.0]
    list [near [dict get $fit km] 0.8 1e-9] [near [dict get $fit k3] -2.0 1e-7] \
        [near [dict get $fit voff] 0.001 1e-12]
} -result {1 1 1}

test multiplier-2 {half the carrier doubles km} -body {
    set means [lmap a $xs {expr {0.4 * $a}}]
    near [dict get [kdfit::multiplier $xs $means 0.5] km] 1.6 1e-9
} -result 1

test multiplier-3 {inverted output gives a negative km} -body {
    set means [lmap a $xs {expr {-0.4 * $a}}]
    near [dict get [kdfit::multiplier $xs $means 1.0] km] -0.8 1e-9
} -result 1

test multiplier-4 {garbled carrier fails} -body {
    kdfit::multiplier $xs $ys 1.O
} -returnCodes error -match glob -result {*not a positive number}

# A = 1e4 / (1 + j f / 4 kHz): GBW 40 MHz, read at 50 kHz
set lag [expr {50e3 / 4e3}]
set re [expr {1e4 / (1 + $lag * $lag)}]
set im [expr {-1e4 * $lag / (1 + $lag * $lag)}]

test amplifier-1 {one pole gives its GBW} -body {
    set fit [kdfit::amplifier 1e4 $re $im 50e3]
    list [dict get $fit a0] [near [dict get $fit gbw] 40e6 1.0]
} -result {1e4 1}

test amplifier-2 {double the frequency, double the GBW} -body {
    near [dict get [kdfit::amplifier 1e4 $re $im 100e3] gbw] 80e6 1.0
} -result 1

test amplifier-3 {a leading phase fails} -body {
    kdfit::amplifier 1e4 $re [expr {-$im}] 50e3
} -returnCodes error -match glob -result {*does not lag}

test amplifier-4 {garbled gain fails} -body {
    kdfit::amplifier 1e4 $re nan 50e3
} -returnCodes error -match glob -result {*not a number}

test gain_error-1 {model high by 1.5%} -body {
    format %.6f [kdfit::gain_error_pct 7.308 7.2]
} -result 1.500000

test gain_error-2 {model low gives a negative error} -body {
    format %.6f [kdfit::gain_error_pct 7.092 7.2]
} -result -1.500000

test gain_error-3 {no transistor gain fails} -body {
    kdfit::gain_error_pct 7.2 0
} -returnCodes error -match glob -result {*no gain}

test largest-1 {larger size wins with its sign, either order} -body {
    list [kdfit::largest {0.4 -1.2}] [kdfit::largest {-1.2 0.4}] \
        [kdfit::largest {1.5 -0.3}] [kdfit::largest {-0.3 1.5}]
} -result {-1.2 -1.2 1.5 1.5}

test largest-2 {garbled value fails} -body {
    kdfit::largest {0.4 x}
} -returnCodes error -match glob -result {*'x' is not a number}

test largest-3 {empty list fails} -body {
    kdfit::largest {}
} -returnCodes error -match glob -result {*nothing to choose from}

test is_number-1 {numbers pass, nan, inf and words do not} -body {
    lmap value {1.5 -2e-3 0 nan -inf Inf x {}} {kdfit::is_number $value}
} -result {1 1 1 0 0 0 0 0}

test write_deck-1 {title first, then the head, then the body with its keys replaced} -setup {
    set target [makeFile {} deck_out.sp]
} -body {
    kdfit::write_deck [file join $cases deck_source.sp] $target {{.include h.spice} {.temp 27}} \
        {@RNG@ 1 @PWL@ {+ 0 0.005}}
    kdmeas::read_text $target deck
} -cleanup {
    removeFile deck_out.sp
} -result {* deck source for the kdfit::write_deck tests
.include h.spice
.temp 27
.param rng=1
vin inp 0 pwl(
+ 0 0.005 )
.end

}

test write_deck-2 {a key the source lacks fails} -body {
    kdfit::write_deck [file join $cases deck_source.sp] [file join [temporaryDirectory] deck_bad.sp] {} \
        {@RNG@ 1 @PWL@ x @SEED@ 3}
} -returnCodes error -match glob -result {kdfit: no '@SEED@' in *deck_source.sp}

test write_deck-3 {a placeholder left unreplaced fails} -body {
    kdfit::write_deck [file join $cases deck_source.sp] [file join [temporaryDirectory] deck_bad.sp] {} {@RNG@ 1}
} -returnCodes error -match glob -result {kdfit: @PWL@ of *deck_source.sp was not given}

test write_deck-4 {a missing source fails} -body {
    kdfit::write_deck [file join $cases no_such.sp] [file join [temporaryDirectory] deck_bad.sp] {} {}
} -returnCodes error -match glob -result {kdmeas: no deck at *}

cleanupTests
