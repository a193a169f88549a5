#!/usr/bin/env tclsh
# usage: tclsh rules/check.tcl FILE.gds CELL  (exit 1 on a violation, 2 when the check can't run)

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh rules/check.tcl FILE.gds CELL"
    exit 2
}
lassign $argv gds cell
set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set magicrc [file join $pdk_root ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
set script [file join [file dirname [file normalize [info script]]] widemetal.tcl]

# Magic ends with status 0 after an error in its script, so only the summary
# line counts as a finished check.
set env(WIDEMETAL_GDS) [file normalize $gds]
set env(WIDEMETAL_CELL) $cell
set failed [catch {exec magic -dnull -noconsole -rcfile $magicrc $script </dev/null 2>@1} output]

set total ""
set said 0
foreach line [split $output \n] {
    if {[string match "widemetal*" $line]} {
        puts $line
        set said 1
    }
    regexp "^widemetal [string map {. \\.} $cell]: (\\d+) errors of " $line -> total
}
if {$total eq ""} {
    puts "widemetal $cell: the check did not finish"
    if {!$said} {
        puts [join [lrange [split $output \n] end-5 end] \n]
    }
    exit 2
}
exit [expr {$total > 0}]
