package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root rules]
package require kdrules

set layouts [makeDirectory rules_layouts]

# test layouts, written here and measured in this process
proc layout {name cells} {
    kdrules::gds::write [file join $::layouts $name.gds] $cells
}

proc measure {name cells {top top}} {
    lindex [kdrules::measure [layout $name $cells] $top] 0
}

proc figure {lines name} {
    foreach line $lines {
        if {[regexp "^$name = (\\S+)\$" $line - value]} {
            return $value
        }
    }
    error "no $name in: $lines"
}

proc reports {lines rule} {
    lsearch -all -inline -glob $lines "$rule *"
}

proc latchup {lines} {
    list [figure $lines lu_b_violations] [figure $lines lu_b_worst_um]
}

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

# the command itself: exit code and output
proc check {args} {
    set status [catch {
        exec tclsh [file join $::root rules check.tcl] {*}$args 2>@1
    } output options]
    if {$status && [lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS"} {
        set status [lindex [dict get $options -errorcode] 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    list $status $output
}

proc tie {x1 y1 x2 y2} {
    list [list box 1/0 $x1 $y1 $x2 $y2] [list box 14/0 $x1 $y1 $x2 $y2]
}

proc nplus {x1 y1 x2 y2} {
    list [list box 1/0 $x1 $y1 $x2 $y2]
}

proc metal {layer x1 y1 x2 y2} {
    list [list box $layer $x1 $y1 $x2 $y2]
}

# LU.b

test lu_b-1 {N+ strip ending 19.9 um from a tie keeps LU.b} -body {
    latchup [measure lu_b_199 [dict create top [concat [tie 0 0 1 1] [nplus 2 0 20.9 1]]]]
} -result {0 19.900}

test lu_b-2 {N+ strip ending 20.1 um from a tie breaks LU.b although its near end is 1 um away} -body {
    set lines [measure lu_b_201 [dict create top [concat [tie 0 0 1 1] [nplus 2 0 21.1 1]]]]
    list {*}[latchup $lines] [reports $lines LU.b]
} -match glob -result {1 20.100 {{LU.b N+ area (2.000, 0.000) to (21.100, 1.000) um: (21.100, *) is 20.100 um from the nearest tie}}}

test lu_b-3 {distance is Euclidean: 11.94 by 15.92 um is 19.9 um} -body {
    latchup [measure lu_b_diagonal_in [dict create top [concat [tie 0 0 1 1] [nplus 5 5 12.94 16.92]]]]
} -result {0 19.900}

test lu_b-4 {distance is Euclidean: 12.06 by 16.08 um is 20.1 um} -body {
    set lines [measure lu_b_diagonal_out [dict create top [concat [tie 0 0 1 1] [nplus 5 5 13.06 17.08]]]]
    list {*}[latchup $lines] [llength [reports $lines LU.b]]
} -result {1 20.100 1}

test lu_b-5 {worst point between two ties, inside the strip, 20.9 um} -body {
    set lines [measure lu_b_between_out \
        [dict create top [concat [tie 0 0 1 1] [tie 42.8 0 43.8 1] [nplus 1.5 0 41.8 1]]]]
    lassign [latchup $lines] count worst
    regexp {^rules: LU.b worst at \(([^,]+),} [lsearch -inline -glob $lines {rules: LU.b worst at *}] - x
    list $count [near $worst 20.9 0.0015] [near $x 21.9 0.002]
} -result {1 1 1}

test lu_b-6 {midway between two ties 40.8 um apart is 19.9 um} -body {
    lassign [latchup [measure lu_b_between_in \
        [dict create top [concat [tie 0 0 1 1] [tie 40.8 0 41.8 1] [nplus 1.5 0 40.3 1]]]]] count worst
    list $count [near $worst 19.9 0.0015]
} -result {0 1}

test lu_b-7 {worst of two N+ areas, in either order} -body {
    set near_area [nplus 2 0 16 1]
    set far_area [nplus 0 2 1 19]
    set one [latchup [measure lu_b_order_1 [dict create top [concat [tie 0 0 1 1] $near_area $far_area]]]]
    set two [latchup [measure lu_b_order_2 [dict create top [concat $far_area $near_area [tie 0 0 1 1]]]]]
    list $one $two
} -result {{0 18.000} {0 18.000}}

test lu_b-8 {two failing N+ areas, in either order: both listed, the farther is the worst} -body {
    set near_area [nplus 2 0 22 1]
    set far_area [nplus 0 2 1 26]
    set one [measure lu_b_fail_order_1 [dict create top [concat [tie 0 0 1 1] $near_area $far_area]]]
    set two [measure lu_b_fail_order_2 [dict create top [concat $far_area [tie 0 0 1 1] $near_area]]]
    list [latchup $one] [latchup $two] [lsort [reports $one LU.b]] [expr {[lsort [reports $one LU.b]] eq [lsort [reports $two LU.b]]}]
} -match glob -result {{2 25.000} {2 25.000} {{LU.b N+ area (0.000, 2.000) to (1.000, 26.000) um: (*, 26.000) is 25.000 um*} {LU.b N+ area (2.000, 0.000) to (22.000, 1.000) um: (22.000, *) is 21.000 um*}} 1}

test lu_b-9 {the nearer of two ties counts, in either order} -body {
    set first [concat [tie 0 0 1 1] [tie 30 0 31 1] [nplus 2 0 12 1]]
    set second [concat [nplus 2 0 12 1] [tie 30 0 31 1] [tie 0 0 1 1]]
    list [latchup [measure lu_b_ties_1 [dict create top $first]]] \
        [latchup [measure lu_b_ties_2 [dict create top $second]]]
} -result {{0 11.000} {0 11.000}}

test lu_b-10 {N+ in NWell, under nSD block or PWell block is not counted} -body {
    set cells [dict create top [concat [tie 0 0 1 1] [nplus 2 0 5 1] \
        [nplus 100 0 101 1] [metal 31/0 99 -1 102 2] \
        [nplus 200 0 201 1] [metal 7/21 199 -1 202 2] \
        [nplus 300 0 301 1] [metal 46/21 299 -1 302 2]]]
    latchup [measure lu_b_excluded $cells]
} -result {0 4.000}

test lu_b-11 {only the part of an N+ strip outside NWell is measured} -body {
    latchup [measure lu_b_partial [dict create top [concat [tie 0 0 1 1] [nplus 2 0 40 1] [metal 31/0 20.9 -5 50 6]]]]
} -result {0 19.900}

test lu_b-12 {pSD Activ inside NWell is no tie} -body {
    set lines [measure lu_b_tie_in_well [dict create top [concat [tie 0 0 1 1] [metal 31/0 -1 -1 1.5 2] [nplus 2 0 5 1]]]]
    list {*}[latchup $lines] [reports $lines LU.b]
} -result {1 inf {{LU.b N+ area (2.000, 0.000) to (5.000, 1.000) um: no substrate tie in the cell}}}

test lu_b-13 {no N+ at all gives no worst distance} -body {
    latchup [measure lu_b_none [dict create top [tie 0 0 1 1]]]
} -result {0 none}

test lu_b-14 {cell rotated by 90 degrees} -body {
    set cells [dict create nfet [nplus 0 0 4 1] top [concat [tie -1 -16.9 0 -15.9] {{sref nfet 0 0 -angle 90}}]]
    latchup [measure lu_b_rotated $cells]
} -result {0 19.900}

test lu_b-15 {cell mirrored and rotated by 270 degrees} -body {
    set cells [dict create nfet [nplus 0 0 4 1] \
        top [concat [tie 29.9 6 31 10] {{sref nfet 10 10 -angle 270 -mirror 1}}]]
    set lines [measure lu_b_mirrored $cells]
    list {*}[latchup $lines] [reports $lines LU.b]
} -match glob -result {1 20.900 {{LU.b N+ area (9.000, 6.000) to (10.000, 10.000) um: (9.000, *) is 20.900 um*}}}

test lu_b-16 {array of cells, and a magnified cell} -body {
    set array [dict create nfet [nplus 0 0 4 1] top [concat [tie -1 0 0 1] {{aref nfet 3 1 0 0 10 5}}]]
    set lines [measure lu_b_array $array]
    set large [dict create nfet [nplus 0 0 4 1] top [concat [tie -12.1 0 -11.1 2] {{sref nfet 0 0 -magnification 2}}]]
    list {*}[latchup $lines] [reports $lines LU.b] [latchup [measure lu_b_magnified $large]]
} -match glob -result {1 24.000 {{LU.b N+ area (20.000, 0.000) to (24.000, 1.000) um: (24.000, *) is 24.000 um*}} {0 19.100}}

test lu_b-17 {two levels of rotation add up} -body {
    set cells [dict create nfet [nplus 0 0 4 1] middle {{sref nfet 0 0 -angle 90}} \
        top [concat [tie 1 -1 2 0] {{sref middle 0 0 -angle 90}}]]
    latchup [measure lu_b_nested $cells]
} -result {0 5.000}

# wide-metal spacing

test wide-1 {0.21 um beside a 0.5 um Metal1 line over 2 um breaks M1.e} -body {
    set lines [measure m1_021 [dict create top [concat [metal 8/0 0 0 0.5 2] [metal 8/0 0.71 0 0.91 2]]]]
    list [figure $lines wide_metal_violations] [reports $lines M1.*]
} -result {1 {{M1.e Metal1: space 0.210 um over a 2.000 um run, gap (0.500, 0.000) to (0.710, 2.000) um}}}

test wide-2 {two wide Metal1 lines 0.21 um apart give one violation} -body {
    reports [measure m1_both_wide [dict create top [concat [metal 8/0 0 0 0.5 3] [metal 8/0 0.71 0 1.21 3]]]] M1.*
} -result {{M1.e Metal1: space 0.210 um over a 3.000 um run, gap (0.500, 0.000) to (0.710, 3.000) um}}

test wide-3 {0.23 um or exactly 0.22 um beside a 0.5 um Metal1 line keeps M1.e} -body {
    lmap gap {0.23 0.22} {
        set edge [expr {0.5 + $gap}]
        figure [measure m1_gap_$gap [dict create top [concat [metal 8/0 0 0 0.5 2] [metal 8/0 $edge 0 [expr {$edge + 0.2}] 2]]]] wide_metal_violations
    }
} -result {0 0}

test wide-4 {parallel run of 0.9, 1.0 and 1.1 um} -body {
    lmap length {0.9 1.0 1.1} {
        set lines [measure m1_run_$length [dict create top [concat [metal 8/0 0 0 0.5 3] [metal 8/0 0.71 1 0.91 [expr {1 + $length}]]]]]
        list [figure $lines wide_metal_violations] {*}[reports $lines M1.e]
    }
} -result {0 0 {1 {M1.e Metal1: space 0.210 um over a 1.100 um run, gap (0.500, 1.000) to (0.710, 2.100) um}}}

test wide-5 {a 0.3 um line is not wide, a 0.31 um line is} -body {
    lmap width {0.3 0.31} {
        figure [measure m1_width_$width [dict create top [concat [metal 8/0 0 0 $width 2] \
            [metal 8/0 [expr {$width + 0.21}] 0 [expr {$width + 0.41}] 2]]]] wide_metal_violations
    }
} -result {0 1}

test wide-6 {width and run are those of the merged shape} -body {
    set side_by_side [concat [metal 8/0 0 0 0.25 2] [metal 8/0 0.25 0 0.5 2] [metal 8/0 0.71 0 0.91 2]]
    set end_to_end [concat [metal 8/0 0 0 0.5 1] [metal 8/0 0 1 0.5 2] [metal 8/0 0.71 0 0.91 2]]
    list [reports [measure m1_merged_width [dict create top $side_by_side]] M1.e] \
        [reports [measure m1_merged_run [dict create top $end_to_end]] M1.e]
} -result [lrepeat 2 {{M1.e Metal1: space 0.210 um over a 2.000 um run, gap (0.500, 0.000) to (0.710, 2.000) um}}]

test wide-7 {notch inside one Metal1 shape counts} -body {
    set shape {{boundary 8/0 {0 -0.5 0.91 -0.5 0.91 3 0.71 3 0.71 0 0.5 0 0.5 3 0 3}}}
    reports [measure m1_notch [dict create top $shape]] M1.*
} -result {{M1.e Metal1: space 0.210 um over a 3.000 um run, gap (0.500, 0.000) to (0.710, 3.000) um}}

test wide-8 {Metal1 beside a line wider than 10 um: 0.5 um over 12 um breaks M1.f only} -body {
    reports [measure m1_f [dict create top [concat [metal 8/0 0 0 10.5 12] [metal 8/0 11 0 11.2 12]]]] M1.*
} -result {{M1.f Metal1: space 0.500 um over a 12.000 um run, gap (10.500, 0.000) to (11.000, 12.000) um}}

test wide-9 {M1.f limits: gap 0.61 um, run 9.9 um, width exactly 10 um} -body {
    list [figure [measure m1_f_gap [dict create top [concat [metal 8/0 0 0 10.5 12] [metal 8/0 11.11 0 11.31 12]]]] wide_metal_violations] \
        [figure [measure m1_f_run [dict create top [concat [metal 8/0 0 0 10.5 12] [metal 8/0 11 0 11.2 9.9]]]] wide_metal_violations] \
        [figure [measure m1_f_width [dict create top [concat [metal 8/0 0 0 10 12] [metal 8/0 10.5 0 10.7 12]]]] wide_metal_violations]
} -result {0 0 0}

test wide-10 {0.21 um beside a 10.5 um line breaks both M1.e and M1.f} -body {
    lsort [lmap line [reports [measure m1_both [dict create top [concat [metal 8/0 0 0 10.5 12] [metal 8/0 10.71 0 10.91 12]]]] M1.*] {
        lindex $line 0
    }]
} -result {M1.e M1.f}

test wide-11 {Metal2 to Metal5: 0.23 um beside a 0.4 um line breaks Mn.e, 0.25 um or a 0.39 um line does not} -body {
    lmap {key number} {10/0 2 30/0 3 50/0 4 67/0 5} {
        set fail [reports [measure m${number}_e [dict create top [concat [metal $key 0 0 0.4 2] [metal $key 0.63 0 0.83 2]]]] M*]
        set wide_gap [figure [measure m${number}_gap [dict create top [concat [metal $key 0 0 0.4 2] [metal $key 0.65 0 0.85 2]]]] wide_metal_violations]
        set narrow [figure [measure m${number}_narrow [dict create top [concat [metal $key 0 0 0.39 2] [metal $key 0.62 0 0.82 2]]]] wide_metal_violations]
        list {*}$fail $wide_gap $narrow
    }
} -result [lmap number {2 3 4 5} {
    list "M$number.e Metal$number: space 0.230 um over a 2.000 um run, gap (0.400, 0.000) to (0.630, 2.000) um" 0 0
}]

test wide-12 {Metal3 beside a line wider than 10 um breaks M3.f} -body {
    reports [measure m3_f [dict create top [concat [metal 30/0 0 0 10.5 12] [metal 30/0 11 0 11.2 12]]]] M*
} -result {{M3.f Metal3: space 0.500 um over a 12.000 um run, gap (10.500, 0.000) to (11.000, 12.000) um}}

test wide-13 {TopMetal2: 4.9 um over 60 um breaks TM2.bR; 5.1 um, a 49 um run, a 5 um line or an inductor do not} -body {
    set fail [reports [measure tm2 [dict create top [concat [metal 134/0 0 0 6 60] [metal 134/0 10.9 0 13 60]]]] TM2.bR]
    set gap [measure tm2_gap [dict create top [concat [metal 134/0 0 0 6 60] [metal 134/0 11.1 0 13 60]]]]
    set run [measure tm2_run [dict create top [concat [metal 134/0 0 0 6 60] [metal 134/0 10.9 0 13 49]]]]
    set width [measure tm2_width [dict create top [concat [metal 134/0 0 0 5 60] [metal 134/0 9.9 0 13 60]]]]
    set inductor [measure tm2_inductor [dict create top [concat [metal 134/0 0 0 6 60] [metal 134/0 10.9 0 13 60] [metal 27/0 -1 -1 7 61]]]]
    list $fail {*}[lmap lines [list $gap $run $width $inductor] {figure $lines wide_metal_violations}]
} -result {{{TM2.bR TopMetal2: space 4.900 um over a 60.000 um run, gap (6.000, 0.000) to (10.900, 60.000) um}} 0 0 0 0}

test wide-14 {metal standing in the gap does not split the run} -body {
    set open [concat [metal 8/0 0 0 10.5 20] [metal 8/0 11.09 0 11.29 20]]
    set blocked [concat $open [metal 8/0 10.695 9.5 10.895 10.5]]
    set expected {{M1.f Metal1: space 0.590 um over a 20.000 um run, gap (10.500, 0.000) to (11.090, 20.000) um}}
    list [expr {[reports [measure m1_open [dict create top $open]] M1.*] eq $expected}] \
        [expr {[reports [measure m1_blocked [dict create top $blocked]] M1.*] eq $expected}]
} -result {1 1}

test wide-15 {a short stub on the wide line does not shorten the run beside it} -body {
    set cells [dict create top [concat [metal 8/0 0 0 0.5 3] [metal 8/0 0.5 1 0.6 1.2] [metal 8/0 0.71 0 0.91 3]]]
    reports [measure m1_stub $cells] M1.*
} -result {{M1.e Metal1: space 0.210 um over a 3.000 um run, gap (0.500, 0.000) to (0.710, 3.000) um}}

test wide-16 {0.21 um slot in a wide plate counts} -body {
    set plate {{boundary 8/0 {0 0 3 0 3 3 1.71 3 1.71 1 1.5 1 1.5 3 0 3}}}
    reports [measure m1_slot [dict create top $plate]] M1.*
} -result {{M1.e Metal1: space 0.210 um over a 2.000 um run, gap (1.500, 1.000) to (1.710, 3.000) um}}

test wide-17 {a horizontal run is whole although another shape cuts the sweep under it} -body {
    set cells [dict create top [concat [metal 8/0 0 0 2 0.5] [metal 8/0 0 0.71 2 0.91] [metal 8/0 1 5 1.5 6]]]
    reports [measure m1_horizontal $cells] M1.*
} -result {{M1.e Metal1: space 0.210 um over a 2.000 um run, gap (0.000, 0.500) to (2.000, 0.710) um}}

test wide-18 {cell mirrored and rotated by 90 degrees} -body {
    set cells [dict create pair [concat [metal 8/0 0 0 0.5 2] [metal 8/0 0.71 0 0.91 2]] \
        top {{sref pair 5 5 -angle 90 -mirror 1}}]
    reports [measure m1_mirrored $cells] M1.*
} -result {{M1.e Metal1: space 0.210 um over a 2.000 um run, gap (5.000, 5.500) to (7.000, 5.710) um}}

test wide-19 {path ends: flush, extended, and a filled corner} -body {
    set below [metal 8/0 -1 -0.66 3 -0.46]
    set flush [measure m1_path_flush [dict create top [concat {{path 8/0 0.5 0 {0 0 0.9 0}}} $below]]]
    set extended [measure m1_path_extended [dict create top [concat {{path 8/0 0.5 2 {0 0 0.9 0}}} $below]]]
    set bent [measure m1_path_bent [dict create top [concat {{path 8/0 0.5 0 {0 0 2 0 2 2}}} [metal 8/0 2.46 -0.25 2.66 2]]]]
    list [figure $flush wide_metal_violations] [reports $extended M1.*] [reports $bent M1.*]
} -result {0 {{M1.e Metal1: space 0.210 um over a 1.400 um run, gap (-0.250, -0.460) to (1.150, -0.250) um}} {{M1.e Metal1: space 0.210 um over a 2.250 um run, gap (2.250, -0.250) to (2.460, 2.000) um}}}

# the command and its inputs

set clean [layout clean [dict create top [concat [tie 0 0 1 1] [nplus 2 0 5 1] [metal 8/0 0 0 0.5 2]]]]
set failing [layout failing [dict create top [concat [tie 0 0 1 1] [nplus 2 0 25 1]]]]

test command-1 {a clean cell exits 0 with the three figures} -body {
    lassign [check $clean top] status output
    list $status [regexp -all -line {^(lu_b_violations = 0|lu_b_worst_um = 4.000|wide_metal_violations = 0)$} $output]
} -result {0 3}

test command-2 {a violation exits 1} -body {
    lassign [check $failing] status output
    list $status [regexp -line {^lu_b_violations = 1$} $output]
} -result {1 1}

test command-3 {a missing file fails} -body {
    check [file join $layouts no_such.gds] top
} -match glob -result {2 {rules: no GDS file at *}}

test command-4 {a truncated file fails} -body {
    set channel [open $clean rb]
    set data [read $channel]
    close $channel
    set short [file join $layouts truncated.gds]
    set channel [open $short wb]
    puts -nonewline $channel [string range $data 0 [expr {[string length $data] / 2}]]
    close $channel
    check $short top
} -match glob -result {2 {rules: * is garbled or truncated at byte *}}

test command-5 {a file cut before its end of library fails} -body {
    set channel [open $clean rb]
    set data [read $channel]
    close $channel
    set short [file join $layouts no_end.gds]
    set channel [open $short wb]
    puts -nonewline $channel [string range $data 0 end-4]
    close $channel
    check $short top
} -match glob -result {2 {rules: * is truncated (no end of library)}}

test command-6 {a file that is not GDS fails} -body {
    set text [file join $layouts text.gds]
    set channel [open $text w]
    puts $channel "* not a stream file"
    close $channel
    lindex [check $text top] 0
} -result 2

test command-7 {a cell that is not in the file fails} -body {
    check $clean nosuchcell
} -match glob -result {2 {rules: * has no cell nosuchcell (cells: top)}}

test command-8 {a reference to a missing cell fails} -body {
    check [layout dangling [dict create top {{sref nosuchcell 0 0}}]] top
} -match glob -result {2 {rules: cell nosuchcell is referenced but not in the file}}

test command-9 {a cell that contains itself fails} -body {
    check [layout cycle [dict create top {{sref loop 0 0}} loop {{sref loop 1 1}}]] top
} -match glob -result {2 {rules: cell loop references itself}}

test command-10 {a non-Manhattan shape on a checked layer fails, on another layer it is ignored} -body {
    set slanted [layout slanted [dict create top {{boundary 8/0 {0 0 1 0 0.5 1}}}]]
    set poly [layout slanted_poly [dict create top {{boundary 5/0 {0 0 1 0 0.5 1}}}]]
    list [check $slanted top] [lindex [check $poly top] 0]
} -match glob -result {{2 {*cell top, layer 8/0 has a non-Manhattan edge from (1000, 0) to (500, 1000)*}} 0}

test command-11 {a cell turned by 45 degrees fails} -body {
    set cells [dict create leaf [metal 8/0 0 0 1 1] top {{sref leaf 0 0 -angle 45}}]
    check [layout turned $cells] top
} -match glob -result {2 {rules: cell top places leaf at 45.0 degrees}}

test command-12 {round path ends fail} -body {
    check [layout round_path [dict create top {{path 8/0 0.5 1 {0 0 2 0}}}]] top
} -match glob -result {2 {*path type 1*}}

test command-13 {without a cell name the single top cell is used, two top cells fail} -body {
    set one [lindex [check $clean] 0]
    set two [check [layout two_tops [dict create top [metal 8/0 0 0 1 1] other [metal 8/0 0 0 1 1]]]]
    list $one $two
} -match glob -result {0 {2 {rules: * has 2 top cells (other top), name one}}}

# rules/mim.tcl on netlists: exit code and its lines
proc mim {args} {
    set code 0
    if {[catch {exec tclsh [file join $::root rules mim.tcl] {*}$args 2>@1} output options]} {
        set code [lindex [dict get $options -errorcode] 2]
    }
    return [list $code [split $output \n]]
}

test mim-1 {a MIM over 5625 um2 is listed, one of exactly 5625 is not, comments are skipped} -body {
    lassign [mim [file join $root tests cases mim_sizes.spice]] status lines
    list $status [lsearch -all -inline $lines MIM.g*] [lsearch -inline $lines mim_largest*] [lsearch -inline $lines mim_devices*]
} -match glob -result {1 {{MIM.g: *mim_sizes.spice:3 XC1 at 5680 um2}} {mim_largest_um2 = 5680} {mim_devices = 3}}

test mim-2 {a garbled width or a missing file cannot be read} -body {
    list [lindex [mim [file join $root tests cases mim_garbled.spice]] 0] \
        [lindex [mim [file join [temporaryDirectory] none.spice]] 0]
} -result {2 2}


cleanupTests
