package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

# a make crossings folder with the given logs: {corner bench text ...}
proc crossing_run {name logs} {
    set run [makeDirectory $name]
    set channel [open [file join $run RUN] w]
    puts $channel "commit abc1234, 2026-12-25"
    close $channel
    foreach {corner bench text} $logs {
        file mkdir [file join $run $corner]
        set channel [open [file join $run $corner $bench.log] w]
        puts $channel $text
        close $channel
    }
    return $run
}

proc write_crossings {run} {
    set rst [file join $run crossings.rst]
    set status [catch {exec sh -c "cd [list $::root] && tclsh doc/crossings.tcl [list $run] [list $rst]" 2>@1} output]
    set text ""
    if {!$status} {
        set channel [open $rst r]
        set text [read $channel]
        close $channel
    }
    return [list $status $text]
}

test crossings-1 {met, missed and unmeasured rows land under their corners} -body {
    set run [crossing_run crossings_a [list \
        ff_cold demod "demod ff_cold: nl_hi_pct=0.13\nrow nl_hi, met on the schematic: 0.13 % (at most 1) at ff_cold\nrow nl_lo, missed on the schematic: 1.2 % (at most 1) at ff_cold" \
        tt_rc_wcs demod "row nl_hi, not measured: 1 of 1 runs gave no value\nrow nl_lo, met on the schematic: 0.2 % (at most 1) at tt_rc_wcs"]]
    lassign [write_crossings $run] status text
    list $status [string match "*commit abc1234, 2026-12-25*" $text] \
        [string match "*   * - nl_hi\n     - 0.13\n     - not measured\n*" $text] \
        [string match "*   * - nl_lo\n     - 1.2 missed\n     - 0.2\n*" $text] \
        [string match "*   * - ff_cold\n     - ff\n     - 3.6\n     - -40\n     - bcs\n*" $text]
} -result {0 1 1 1 1}

test crossings-2 {a log with no row line fails} -body {
    set run [crossing_run crossings_b [list ff_cold demod "SIGNOFF ERROR: something"]]
    lindex [write_crossings $run] 0
} -result 1

test crossings-3 {a run folder without its identity fails} -body {
    set run [crossing_run crossings_c [list ff_cold demod "row nl_hi, met on the schematic: 0.13 % (at most 1) at ff_cold"]]
    file delete [file join $run RUN]
    lindex [write_crossings $run] 0
} -result 1

cleanupTests
