# Layout of the filter network from the kit's Magic device generators, written to build/lpfnet/lpfnet.gds.
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/lpfnet.tcl

# rhigh segments, width and length
set feedback {2 150}
set input {4 115}
set divider {2 58}

# cap_cmim units within the generator's 30 um limit, 40 a side for 51.9 pF
set filter_unit 29.36
set ref_unit 28.95
set rows 10
set ref_rows {3 4 5 6}
set columns {R P N N P N P P N R}

set output build/lpfnet/lpfnet.gds

source [file join [file dirname [info script]] draw.tcl]

# bus tracks on Metal4 between the resistors and the capacitors, bottom up
set bus_nets {VSS VDD GP GN SP SN REF OUT}

# nSD boxes over the rhigh bodies, in the top cell's coordinates
set nsd_boxes {}

# one GDS record
proc gds_record {type data} {
    return [binary format Su [expr {[string length $data] + 4}]][binary format Su $type]$data
}

# A GDS file of one cell with boxes on one layer, in nm. Magic writes rhigh without
# nSD and has no mask hint for it, so the boxes go in as a cell that Magic copies.
proc gds_boxes {path cell layer datatype boxes} {
    set stamp [binary format S12 {126 1 1 0 0 0 126 1 1 0 0 0}]
    set name [expr {[string length $cell] % 2 ? "$cell\0" : $cell}]
    set out [gds_record 0x0002 [binary format S 600]]
    append out [gds_record 0x0102 $stamp]
    append out [gds_record 0x0206 "LIB\0"]
    append out [gds_record 0x0305 [binary decode hex 3E4189374BC6A7F03944B82FA09B5A54]]
    append out [gds_record 0x0502 $stamp]
    append out [gds_record 0x0606 $name]
    foreach box $boxes {
        lassign [lmap value $box {expr {round($value * 1000)}}] x1 y1 x2 y2
        append out [gds_record 0x0800 ""]
        append out [gds_record 0x0D02 [binary format S $layer]]
        append out [gds_record 0x0E02 [binary format S $datatype]]
        append out [gds_record 0x1003 [binary format I10 [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1]]]
        append out [gds_record 0x1100 ""]
    }
    append out [gds_record 0x0700 ""]
    append out [gds_record 0x0400 ""]
    set channel [open $path wb]
    puts -nonewline $channel $out
    close $channel
}

proc track {net} {
    global bus_y
    return [dict get $bus_y $net]
}

# Metal2 stub at x from one y to another, ending in a via1 onto a ring, a via2
# onto a Metal3 link track, or a stack onto a Metal4 bus track
proc stub {x from to onto} {
    rect m2 [expr {$x - 0.5}] [expr {min($from, $to) - 0.4}] [expr {$x + 0.5}] [expr {max($from, $to) + 0.4}]
    switch $onto {
        ring {rect via1 [expr {$x - 0.3}] [expr {$to - 0.1}] [expr {$x + 0.3}] [expr {$to + 0.1}]}
        link {rect via2 [expr {$x - 0.3}] [expr {$to - 0.3}] [expr {$x + 0.3}] [expr {$to + 0.3}]}
        bus {stack 2 4 [expr {$x - 0.3}] [expr {$to - 0.3}] [expr {$x + 0.3}] [expr {$to + 0.3}]}
        default {error "stub onto $onto"}
    }
}

# One array of rhigh segments in a substrate ring on VSS, its ring's top at y = 0 and
# its ring's left side at x = left. strings: key -> {first net, last net}. Each string
# runs through its segments left to right, joined alternately at the bottom and the
# top, the first string on the inner Metal3 track and the second on the outer one.
# Returns the x of the ring's right side.
proc resistors {name w l order left strings} {
    global nsd_boxes
    set count [llength $order]
    set pitch [expr {$w + 0.48}]
    set half_width [expr {($count * $pitch - 0.48) / 2.0}]
    # the generator ends the poly 0.43 um and centres the contact 0.24 um past the body
    set poly_end [expr {$l / 2.0 + 0.43}]
    set pad [expr {$l / 2.0 + 0.24}]
    set ring_x [expr {$half_width + 2.0}]
    set ring_y [expr {$poly_end + 2.0}]
    set cx [snap [expr {$left + $ring_x + 0.3}]]
    set cy [snap [expr {-$ring_y}]]

    cellname create $name
    load $name
    set params [dict create w $w l $l nx $count bar 0 guard 0 doports 0]
    sg13g2::rhigh_draw [dict merge [sg13g2::rhigh_defaults] $params]
    # Magic writes rhigh without EXTBlock, so it goes in as a mask hint over the array
    set implant [list [expr {-$half_width - 0.18}] [expr {-$poly_end - 0.18}] \
        [expr {$half_width + 0.18}] [expr {$poly_end + 0.18}]]
    units microns
    property MASKHINTS_EXTBLOCK $implant
    units internal
    load lpfnet
    place $name $cx $cy
    lassign $implant x1 y1 x2 y2
    lappend nsd_boxes [list [expr {$cx + $x1}] [expr {$cy + $y1}] [expr {$cx + $x2}] [expr {$cy + $y2}]]

    # substrate ring, out to the VSS bus at its left top corner
    foreach sign {1 -1} {
        set y [expr {$cy + $sign * $ring_y}]
        set edge [expr {$cx + $sign * $ring_x}]
        tie p [expr {$cx - $ring_x - 0.3}] [expr {$y - 0.3}] [expr {$cx + $ring_x + 0.3}] [expr {$y + 0.3}]
        # side contacts stop short of the corners to keep their spacing to the top and bottom rows
        tie p [expr {$edge - 0.3}] [expr {$cy - $ring_y + 0.3}] [expr {$edge + 0.3}] [expr {$cy + $ring_y - 0.3}]
        rect m1 [expr {$edge - 0.2}] [expr {$cy - $ring_y}] [expr {$edge + 0.2}] [expr {$cy + $ring_y}]
    }
    set corner [expr {$cx - $ring_x}]
    stub $corner [track VSS] 0.0 ring
    stack 2 4 [expr {$corner - 0.3}] [expr {[track VSS] - 0.3}] [expr {$corner + 0.3}] [expr {[track VSS] + 0.3}]

    for {set index 0} {$index < $count} {incr index} {
        set x($index) [expr {$cx + ($index - ($count - 1) / 2.0) * $pitch}]
    }

    # dummies, both ends on VSS
    for {set index 0} {$index < $count} {incr index} {
        if {[lindex $order $index] ne "D"} continue
        stub $x($index) [expr {$cy + $pad}] 0.0 ring
        stub $x($index) [expr {$cy - $pad}] [expr {2 * $cy}] ring
    }

    set level 1.5
    dict for {key nets} $strings {
        set positions [lsearch -all -exact $order $key]
        if {[llength $positions] % 2} {
            error "$name: string $key has an odd number of segments"
        }
        lassign $nets first last

        # both ends at the top, onto their bus tracks
        stub $x([lindex $positions 0]) [expr {$cy + $pad}] [track $first] bus
        stub $x([lindex $positions end]) [expr {$cy + $pad}] [track $last] bus

        # links, the first at the bottom
        for {set segment 0} {$segment < [llength $positions] - 1} {incr segment} {
            set side [expr {$segment % 2 ? 1 : -1}]
            set from $x([lindex $positions $segment])
            set to $x([lindex $positions [expr {$segment + 1}]])
            set y [expr {$cy + $side * ($ring_y + $level)}]
            stub $from [expr {$cy + $side * $pad}] $y link
            stub $to [expr {$cy + $side * $pad}] $y link
            rect m3 [expr {$from - 0.5}] [expr {$y - 0.5}] [expr {$to + 0.5}] [expr {$y + 0.5}]
        }
        set level [expr {$level + 1.5}]
    }

    return [expr {$cx + $ring_x + 0.3}]
}

proc capacitor {name size} {
    cellname create $name
    load $name
    set params [dict create w $size l $size nx 1 ny 1 doports 0]
    sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] $params]
    load lpfnet
    return $name
}

# One column of capacitor units: bottom plates joined on Metal5, top plates on
# TopMetal1, each brought down on its own Metal5 stub to its bus track (the top
# plate through TopVia1 under the column). Where no MIM covers it, Metal5 must stay
# under 30 um wide (Slt.c), so a column of few units takes a narrower strip.
proc column {x bottom height top_net bottom_net half} {
    set plate 14.48
    rect m5 [expr {$x - $half}] $bottom [expr {$x + $half}] [expr {$bottom + $height}]
    rect m6 [expr {$x - $plate}] [expr {$bottom - 4.0}] [expr {$x + $plate}] [expr {$bottom + $height - 0.8}]

    set left [expr {$x - 12.0}]
    rect m5 [expr {$left - 2.0}] [expr {[track $bottom_net] - 0.5}] [expr {$left + 2.0}] $bottom
    rect via4 [expr {$left - 1.2}] [expr {[track $bottom_net] - 0.3}] [expr {$left + 1.2}] [expr {[track $bottom_net] + 0.3}]

    set right [expr {$x + 12.0}]
    rect m5 [expr {$right - 2.0}] [expr {[track $top_net] - 0.5}] [expr {$right + 2.0}] [expr {$bottom - 2.0}]
    rect via5 [expr {$right - 1.2}] [expr {$bottom - 3.6}] [expr {$right + 1.2}] [expr {$bottom - 2.4}]
    rect via4 [expr {$right - 1.2}] [expr {[track $top_net] - 0.3}] [expr {$right + 1.2}] [expr {[track $top_net] + 0.3}]
}

proc draw {} {
    global feedback input divider filter_unit ref_unit rows ref_rows columns output bus_nets bus_y nsd_boxes

    set bus_y [dict create]
    set y 5.5
    foreach net $bus_nets {
        dict set bus_y $net $y
        set y [expr {$y + 2.5}]
    }
    set bus_top [expr {$y - 2.0}]

    # Resistors, P and N of each kind interleaved ABBA with a dummy at each end.
    # The feedback strings are 36 segments a side, four 1 Mohm pieces of nine.
    set abba {}
    for {set group 0} {$group < 18} {incr group} {lappend abba P N N P}
    set right [resistors lpfnet_feedback {*}$feedback [list D {*}$abba D] 0.0 {P {SP REF} N {SN OUT}}]
    set right [resistors lpfnet_input {*}$input [list D {*}[lrange $abba 0 11] D] [expr {$right + 3.0}] {P {GP SP} N {GN SN}}]
    set right [resistors lpfnet_divider {*}$divider {D H L L H D} [expr {$right + 3.0}] {H {VDD REF} L {REF VSS}}]

    # Capacitors in columns of ten rows: P and N columns in common centroid, each
    # with one outer column, and REF's decoupling in the two outer columns.
    set pitch 30.56
    set column_pitch 31.56
    set bottom [expr {$bus_top + 6.0}]
    set height [expr {$rows * $pitch}]
    set filter [capacitor lpfnet_cap_filter $filter_unit]
    set ref [capacitor lpfnet_cap_ref $ref_unit]
    set x [expr {($right - ([llength $columns] * $column_pitch - 1.0)) / 2.0 + 15.28}]
    set left_edge [expr {min(-2.0, $x - 17.0)}]
    foreach kind $columns {
        switch $kind {
            P {column $x $bottom $height SP REF 15.28}
            N {column $x $bottom $height SN OUT 15.28}
            R {column $x $bottom $height REF VSS 12.5}
        }
        for {set row 0} {$row < $rows} {incr row} {
            set y [expr {$bottom + ($row + 0.5) * $pitch}]
            if {$kind ne "R"} {
                place $filter $x $y
            } elseif {$row in $ref_rows} {
                place $ref $x $y
            }
        }
        set right_edge [expr {$x + 17.0}]
        set x [expr {$x + $column_pitch}]
    }
    set right_edge [expr {max($right_edge, $right + 2.0)}]

    # bus tracks across the cell, labelled at their left ends
    foreach net $bus_nets {
        set y [track $net]
        rect m4 $left_edge [expr {$y - 0.5}] $right_edge [expr {$y + 0.5}]
        box [snap $left_edge]um [snap [expr {$y - 0.5}]]um [snap [expr {$left_edge + 1.0}]]um [snap [expr {$y + 0.5}]]um
        label $net c m4
        select area label
        port make
        select clear
    }

    # nSD over every rhigh array
    set nsd [file join [file dirname $output] lpfnet_nsd.gds]
    gds_boxes $nsd lpfnet_nsd 7 0 $nsd_boxes
    gds readonly true
    gds read $nsd
    load lpfnet
    place lpfnet_nsd 0 0

    gds write $output
}

drc off
file mkdir [file dirname $output]
cellname create lpfnet
load lpfnet
if {[catch draw message]} {
    puts stderr "layout/lpfnet.tcl: $message"
    exit 1
}
quit -noprompt
