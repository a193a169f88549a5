package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]

# ngspice in batch mode, in a scratch folder: exit status and output
proc run_deck {deck} {
    set scratch [makeDirectory ngspice_run]
    set command [list ngspice -b [file join $::cases $deck]]
    set status [catch {exec {*}$command 2>@1} output options]
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] end]
    }
    removeDirectory ngspice_run
    return [list $code $output]
}

testConstraint ngspice [expr {[auto_execok ngspice] ne ""}]

test optran-1 {with the fallback off, a failed operating point stops the run} -constraints ngspice -body {
    lassign [run_deck failing_op.sp] code output
    list $code [string match "*reached = 1*" $output] \
        [string match "*operating point could not be simulated*" $output]
} -result {1 0 1}

test optran-2 {ngspice's default hides the same failure behind a transient} -constraints ngspice -body {
    lassign [run_deck failing_op_fallback.sp] code output
    list $code [string match "*reached = 1*" $output] \
        [string match "*Transient op finished successfully*" $output]
} -result {0 1 1}

test optran-3 {ngspice is on the path} -body {
    expr {[auto_execok ngspice] ne ""}
} -result 1

cleanupTests
