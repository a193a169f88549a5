package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set magicrc [file join [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}] \
    ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]

# the planted layouts, one GDS a cell, drawn by Magic once for the file
set layouts [makeDirectory widemetal_layouts]
set env(WIDEMETAL_OUT) $layouts
exec magic -dnull -noconsole -rcfile $magicrc [file join $root tests cases widemetal_layouts.tcl] </dev/null
unset env(WIDEMETAL_OUT)

# exit status and output lines of the check on one cell
proc check {cell {path ""}} {
    if {$path eq ""} {
        set path [file join $::layouts $cell.gds]
    }
    set status [catch {exec tclsh [file join $::root rules check.tcl] $path $cell} output options]
    if {$status} {
        set status [lindex [dict get $options -errorcode] 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    list $status [split $output \n]
}

proc found {cell} {
    lassign [check $cell] status lines
    set rules {}
    foreach line $lines {
        if {[regexp "^widemetal $cell (\\S+) (\\d+)\$" $line -> rule count]} {
            lappend rules $rule $count
        }
    }
    list $status $rules
}

test widemetal-m1e {0.21 um beside 0.5 um Metal1 over 5 um is M1.e} -body {
    found m1_gap
} -result {1 {M1.e 2}}

test widemetal-m1e-clear {0.23 um is clear of M1.e} -body {
    found m1_clear
} -result {0 {}}

test widemetal-m2e {0.23 um beside 0.5 um Metal2 is M2.e} -body {
    found m2_gap
} -result {1 {M2.e 2}}

test widemetal-m4e-clear {0.25 um beside 0.5 um Metal4 is clear} -body {
    found m4_clear
} -result {0 {}}

test widemetal-slot {a 0.21 um slot in a Metal1 plate is M1.e} -body {
    found m1_slot
} -result {1 {M1.e 2}}

test widemetal-m1f {12 um plates 0.5 um apart are M1.f and not M1.e} -body {
    found m1_plates
} -result {1 {M1.f 2}}

test widemetal-summary {the summary names the cell and the count} -body {
    lindex [check m1_gap] 1 end
} -match glob -result {widemetal m1_gap: 2 errors of M1.e, * TM2.bR in Magic's full DRC style}

test widemetal-empty {an empty cell can't be checked} -body {
    lindex [check blank] 0
} -result 2

test widemetal-missing-file {a missing GDS can't be checked} -body {
    check m1_gap [file join $layouts none.gds]
} -match glob -result {2 {{widemetal: can't read *none.gds} {widemetal m1_gap: the check did not finish}}}

test widemetal-missing-cell {a cell that the GDS lacks can't be checked} -body {
    lindex [check m1_clear [file join $layouts m1_gap.gds]] 0
} -result 2

test widemetal-garbled {a garbled GDS can't be checked} -setup {
    set path [makeFile "not a stream file" garbled.gds]
} -body {
    lindex [check m1_gap $path] 0
} -result 2

test widemetal-no-magic {without Magic the check fails} -setup {
    set saved $env(PATH)
    set env(PATH) [file dirname [info nameofexecutable]]
} -body {
    check m1_gap
} -cleanup {
    set env(PATH) $saved
} -result {2 {{widemetal m1_gap: the check did not finish} {couldn't execute "magic": no such file or directory}}}

test widemetal-usage {one argument is a usage error} -body {
    catch {exec tclsh [file join $root rules check.tcl] only.gds} message options
    list [lindex [dict get $options -errorcode] 2] $message
} -result {2 {usage: tclsh rules/check.tcl FILE.gds CELL}}

cleanupTests
