package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]

# merge_fingers on a file: exit status, message and the merged lines
proc merge {source} {
    set target [file join [temporaryDirectory] merged.spice]
    file delete $target
    set status [catch {exec tclsh [file join $::root layout merge_fingers.tcl] $source $target 2>@1} output]
    set lines {}
    if {[file exists $target]} {
        set channel [open $target r]
        set lines [split [string trimright [read $channel] \n] \n]
        close $channel
    }
    return [list $status $output $lines]
}

proc device {lines gate length} {
    foreach line $lines {
        if {[regexp {^XM\d+ (\S+) (\S+) (\S+) (\S+) \S+ (.*)$} $line - drain g source bulk rest] \
                && $g eq $gate && [string match "* l=$length *" " $rest "]} {
            return [list $drain $source $rest]
        }
    }
    return none
}

test merge-1 {two fingers, the second turned round, merge with their junctions summed} -body {
    lassign [merge [file join $cases extracted_fingers.spice]] status output lines
    list $status $output [device $lines G 2u]
} -result {0 {merge_fingers: 4 fingers into 3 devices} {D S {ad=1e-11 pd=1.4e-05 as=8e-12 ps=1e-05 w=2e-05 l=2u ng=2 pre_layout=0}}}

test merge-2 {another gate or length stays its own device, other lines are copied} -body {
    lassign [merge [file join $cases extracted_fingers.spice]] status output lines
    list [device $lines G2 2u] [device $lines G 3u] \
        [expr {"X4 D G S B rppd l=52.75u w=10u" in $lines}] [expr {"Cw0 D S 1e-15" in $lines}] \
        [lindex $lines end]
} -result {{D S {ad=1e-12 pd=2e-06 as=1e-12 ps=2e-06 w=5e-06 l=2u ng=1 pre_layout=0}} {D S {ad=1e-12 pd=1e-06 as=1e-12 ps=1e-06 w=1e-05 l=3u ng=1 pre_layout=0}} 1 1 {.ends cell}}

test merge-3 {a garbled width fails} -body {
    set source [makeFile [string map {w=5u w=5x} [viewFile extracted_fingers.spice $cases]] garbled.spice]
    lindex [merge $source] 0
} -result 1

test merge-4 {a missing file fails} -body {
    lindex [merge [file join [temporaryDirectory] nothing.spice]] 0
} -result 1

test merge-5 {a file that is not one subcircuit fails} -body {
    set source [makeFile "* cell\nX0 D G S B sg13_hv_pmos w=1u l=1u ad=0 as=0 pd=0 ps=0\n" loose.spice]
    lindex [merge $source] 0
} -result 1

# well_caps on a netlist and a wells file: exit status and the lines it adds
proc wells {source sizes} {
    set target [file join [temporaryDirectory] wells.spice]
    file delete $target
    set status [catch {exec tclsh [file join $::root layout well_caps.tcl] $source $sizes $target 2>@1} output]
    set lines {}
    if {[file exists $target]} {
        set channel [open $target r]
        set lines [lsearch -all -inline [split [read $channel] \n] Cwell_*]
        close $channel
    }
    return [list $status $lines]
}

test wells-1 {area and perimeter each weigh in, for wells unequal both ways} -body {
    wells [file join $cases extracted_fingers.spice] [file join $cases wells_good.txt]
} -result {0 {{Cwell_D D VSS 1.644e-13} {Cwell_S S VSS 1.874e-13}}}

test wells-2 {a garbled area fails} -body {
    lindex [wells [file join $cases extracted_fingers.spice] [file join $cases wells_garbled.txt]] 0
} -result 1

test wells-3 {a net that the netlist lacks fails} -body {
    set sizes [makeFile "Q 1000 200\n" unknown.txt]
    lindex [wells [file join $cases extracted_fingers.spice] $sizes] 0
} -result 1

test wells-4 {a missing or empty wells file fails} -body {
    set empty [makeFile "" empty.txt]
    list [lindex [wells [file join $cases extracted_fingers.spice] [file join [temporaryDirectory] none.txt]] 0] \
        [lindex [wells [file join $cases extracted_fingers.spice] $empty] 0]
} -result {1 1}

cleanupTests
