#!/usr/bin/env tclsh
# usage: tclsh rules/check.tcl FILE.gds ?CELL?  (exit 1 on a violation, 2 on unreadable input)

lappend auto_path [file dirname [file normalize [info script]]]
package require kdrules

if {[llength $argv] < 1 || [llength $argv] > 2} {
    puts stderr "usage: tclsh rules/check.tcl FILE.gds ?CELL?"
    exit 2
}
lassign $argv path cell

if {[catch {kdrules::measure $path $cell} result]} {
    puts stderr $result
    exit 2
}
lassign $result lines violations
puts [join $lines \n]
exit [expr {$violations > 0}]
