#!/usr/bin/env tclsh
# Runs every *.test file here and ends with a "N passed, N failed" line.

package require tcltest 2.5
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] kindemod-tests-[pid]]
file mkdir $scratch
configure -testdir $here -tmpdir $scratch {*}$argv

# each file's cleanupTests reports its counts here
set passed 0
set failed 0
proc tcltest::cleanupTestsHook {} {
    variable numTests
    incr ::passed $numTests(Passed)
    incr ::failed $numTests(Failed)
}

# a file that stops with an error counts as one failure
foreach file [lsort [glob -directory $here *.test]] {
    puts "== [file tail $file]"
    if {[catch {uplevel #0 [list source $file]} message]} {
        puts "test file error in [file tail $file]: $message"
        incr failed
    }
}

file delete -force $scratch
puts "$passed passed, $failed failed"
if {$failed > 0 || $passed == 0} {
    exit 1
}
