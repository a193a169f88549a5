# Layout of the core from the kit's Magic device generators, written to build/core/core.gds.
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/core.tcl

# loads: width, total length and series segments of each rppd string
set load_w 10
set load_l 422
set load_segments 8

# quad: 10 um by 10 um fingers of each device, and rows of each pair
set quad_fingers 60
set quad_rows 6

set output build/core/core.gds

source [file join [file dirname [info script]] draw.tcl]

# next row above a cursor, 3 um clear of the last one (and of its well)
proc stacked {cursor_name type w l x0 args} {
    upvar $cursor_name cursor
    set margin [expr {$type eq "sg13_hv_pmos" ? 1.0 : 0.0}]
    set y0 [expr {$cursor + $margin + $w / 2.0 + 1.8}]
    set box [row $type $w $l $x0 $y0 {*}$args]
    set cursor [expr {$y0 + $w / 2.0 + 1.8 + $margin + 3.0}]
    return $box
}

# substrate guard ring on VSS with its centre lines on the box; the side contacts stop
# short of the corners to keep their spacing to the top and bottom rows
proc guard {x1 y1 x2 y2} {
    foreach y [list $y1 $y2] {
        tie p [expr {$x1 - 0.3}] [expr {$y - 0.3}] [expr {$x2 + 0.3}] [expr {$y + 0.3}]
    }
    foreach x [list $x1 $x2] {
        tie p [expr {$x - 0.3}] [expr {$y1 + 0.3}] [expr {$x + 0.3}] [expr {$y2 - 0.3}]
        rect m1 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
    }
}

# Metal2 stub from a load segment's end contact out to level, where it drops a via2
# onto a Metal3 track, or a via1 onto the substrate ring
proc stub {x centre pad side level onto} {
    set from [expr {$centre + $side * $pad}]
    set to [expr {$centre + $side * $level}]
    rect m2 [expr {$x - 1.0}] [expr {min($from, $to) - 0.4}] [expr {$x + 1.0}] [expr {max($from, $to) + 0.4}]
    if {$onto eq "ring"} {
        rect via1 [expr {$x - 0.8}] [expr {$to - 0.1}] [expr {$x + 0.8}] [expr {$to + 0.1}]
    } else {
        rect via2 [expr {$x - 0.8}] [expr {$to - 0.3}] [expr {$x + 0.8}] [expr {$to + 0.3}]
    }
}

# Loads: both rppd strings in equal segments, in the order of load_order with a shorted
# dummy at each end, centred on (cx, cy) in a substrate ring on VSS. String B is string
# A turned half round about the centre, links, tracks and ends included, so both strings
# see the same metal. Each returns to VSS at a star in the middle of the array, and GP
# and GN are labelled at the strings' terminals, where the filter senses them.
set load_order ABBAABBABAABBAAB
set load_path_a {0 3 4 7 9 10 13 14}

# x of a load segment by its position in the order, the dummies at -1 and past the end
proc segment_x {cx pitch count position} {
    return [expr {$cx + ($position + 1 - ($count - 1) / 2.0) * $pitch}]
}

proc loads {cx cy gp_spine gn_spine vss_spine} {
    global load_w load_l load_segments load_order load_path_a
    set length [snap [expr {double($load_l) / $load_segments}]]
    set count [expr {2 * $load_segments + 2}]
    set pitch [expr {$load_w + 0.48}]
    set half_width [expr {($count * $pitch - 0.48) / 2.0}]
    # the generator ends the poly 0.43 um and centres the contact 0.24 um past the body
    set poly_end [expr {$length / 2.0 + 0.43}]
    set pad [expr {$length / 2.0 + 0.24}]
    set ring_x [expr {$half_width + 2.0}]
    set ring_y [expr {$poly_end + 2.0}]
    if {[string length $load_order] != 2 * $load_segments || [llength $load_path_a] != $load_segments} {
        error "load order and path do not fit $load_segments segments a side"
    }

    set name [string map {. p} "core_rppd_w${load_w}_l${length}_nx${count}"]
    cellname create $name
    load $name
    set params [dict create w $load_w l $length nx $count bar 0 guard 0 doports 0]
    sg13g2::rppd_draw [dict merge [sg13g2::rppd_defaults] $params]
    # Magic writes rppd without EXTBlock, so it goes in as a mask hint over the array
    units microns
    property MASKHINTS_EXTBLOCK [list [expr {-$half_width - 0.18}] [expr {-$poly_end - 0.18}] \
        [expr {$half_width + 0.18}] [expr {$poly_end + 0.18}]]
    units internal
    load core
    place $name $cx $cy

    # substrate ring, out to the VSS spine
    guard [expr {$cx - $ring_x}] [expr {$cy - $ring_y}] [expr {$cx + $ring_x}] [expr {$cy + $ring_y}]
    rect m1 [expr {$vss_spine - 0.5}] [expr {$cy - 0.2}] [expr {$cx - $ring_x}] [expr {$cy + 0.2}]

    # tracks beyond each end: two for links, one to the star, one to the terminal
    for {set level 0} {$level < 4} {incr level} {
        set track($level) [expr {$pad + 1.0 + 1.5 * $level}]
    }
    # dummies, both ends on VSS
    foreach position [list -1 [expr {2 * $load_segments}]] {
        set x [segment_x $cx $pitch $count $position]
        stub $x $cy $pad 1 $ring_y ring
        stub $x $cy $pad -1 $ring_y ring
    }

    # String A takes the path; B takes every position and end turned half round.
    # A's links use the inner track at the top and the outer one at the bottom.
    set last [expr {2 * $load_segments - 1}]
    foreach letter {A B} turn {1 -1} terminal {GP GN} spine [list $gp_spine $gn_spine] {
        set positions {}
        foreach position $load_path_a {
            if {[string index $load_order $position] ne "A"} {error "load path leaves string A at $position"}
            lappend positions [expr {$turn > 0 ? $position : $last - $position}]
        }
        for {set index 0} {$index < $load_segments - 1} {incr index} {
            set side [expr {$index % 2 ? 1 : -1}]
            set level [expr {$side > 0 ? 0 : 1}]
            set side [expr {$side * $turn}]
            set left [segment_x $cx $pitch $count [lindex $positions $index]]
            set right [segment_x $cx $pitch $count [lindex $positions [expr {$index + 1}]]]
            stub $left $cy $pad $side $track($level) track
            stub $right $cy $pad $side $track($level) track
            set y [expr {$cy + $side * $track($level)}]
            rect m3 [expr {min($left, $right) - 1.0}] [expr {$y - 0.5}] [expr {max($left, $right) + 1.0}] [expr {$y + 0.5}]
        }

        # the free ends face the top for A: the first is the terminal, the last the star's
        set side $turn
        set x [segment_x $cx $pitch $count [lindex $positions end]]
        set y [expr {$cy + $side * $track(2)}]
        stub $x $cy $pad $side $track(2) track
        rect m3 [expr {min($x, $cx) - 1.0}] [expr {$y - 0.5}] [expr {max($x, $cx) + 1.0}] [expr {$y + 0.5}]
        stack 3 4 [expr {$cx - 0.8}] [expr {$y - 0.3}] [expr {$cx + 0.8}] [expr {$y + 0.3}]

        set x [segment_x $cx $pitch $count [lindex $positions 0]]
        set y [expr {$cy + $side * $track(3)}]
        stub $x $cy $pad $side $track(3) track
        rect m3 [expr {min($spine, $x) - 1.0}] [expr {$y - 0.5}] [expr {max($spine, $x) + 1.0}] [expr {$y + 0.5}]
        to_spine $terminal $spine [expr {$y - 0.3}] [expr {$y + 0.3}] 3
        box [snap [expr {$x - 0.5}]]um [snap [expr {$y - 0.3}]]um [snap [expr {$x + 0.5}]]um [snap [expr {$y + 0.3}]]um
        label $terminal c m3
        select area label
        port make
        select clear
    }

    # star: a Metal4 strap between the two star tracks, out on Metal5 to the VSS spine
    set top [expr {$cy + $track(2) + 0.4}]
    set bottom [expr {$cy - $track(2) - 0.4}]
    rect m4 [expr {$cx - 1.0}] $bottom [expr {$cx + 1.0}] $top
    stack 4 5 [expr {$cx - 0.8}] [expr {$cy - 0.8}] [expr {$cx + 0.8}] [expr {$cy + 0.8}]
    rect m5 [expr {$vss_spine - 1.0}] [expr {$cy - 1.0}] [expr {$cx + 1.0}] [expr {$cy + 1.0}]
    stack 4 5 [expr {$vss_spine - 0.3}] [expr {$cy - 0.3}] [expr {$vss_spine + 0.3}] [expr {$cy + 0.3}]
    to_spine VSS $vss_spine [expr {$cy - 0.1}] [expr {$cy + 0.1}] 1

    return [list [expr {$cx - $ring_x - 0.3}] [expr {$cy - $track(3) - 0.5}] \
        [expr {$cx + $ring_x + 0.3}] [expr {$cy + $track(3) + 0.5}]]
}

# Metal5 tracks of the channel, bottom up; returns them and the channel's top
proc channel {bottom nets} {
    set tracks [dict create]
    set y $bottom
    foreach net $nets {
        set width [expr {$net in {VDD VSS} ? 2.0 : 1.0}]
        dict set tracks $net [list [expr {$y + $width / 2.0}] $width]
        set y [expr {$y + $width + 1.0}]
    }
    return [list $tracks $y]
}

# spines with a via4 onto their track, tracks from their first to their last spine,
# port labels on the tracks; a net with no track joins its spots on its spine alone
proc finish {tracks ports} {
    global spines
    set ends [dict create]
    dict for {key ys} $spines {
        lassign $key net x
        set routed [dict exists $tracks $net]
        if {$routed} {
            lassign [dict get $tracks $net] track width
            lappend ys $track
        }
        lassign [spine $net $x $ys] low high
        if {$routed} {
            stack 4 5 [expr {$x - 0.3}] [expr {$track - 0.3}] [expr {$x + 0.3}] [expr {$track + 0.3}]
            dict lappend ends $net $x
        }
    }
    dict for {net xs} $ends {
        lassign [dict get $tracks $net] track width
        set left [expr {[tcl::mathfunc::min {*}$xs] - 0.6}]
        set right [expr {[tcl::mathfunc::max {*}$xs] + 0.6}]
        rect m5 $left [expr {$track - $width / 2.0}] $right [expr {$track + $width / 2.0}]
        if {$net in $ports} {
            rect m5 $left [expr {$track - 0.3}] [expr {$left + 1.2}] [expr {$track + 0.3}]
            label $net c m5
            select area label
            port make
            select clear
        }
    }
    foreach net $ports {
        if {![dict exists $ends $net]} {error "port $net reaches no spine"}
    }
}

# spine step of the small blocks, and the x of their first row after count spines
set spine_step 2.0

proc rows_after {x count} {
    global spine_step
    return [expr {$x + 1.0 + ($count - 1) * $spine_step + 2.5}]
}

# Attenuator: the triode pair shares a well on VDD over the saturated devices, each in
# its own well on its source; the two sides mirror each other about the middle.
proc attenuator {x y triode_w saturated_w inp inn outp outn} {
    global spine_step
    set left [spines_at [expr {$x + 1.0}] $spine_step VSS $outp $inp VDD $outn $inn]
    set rows [rows_after $x 6]
    set right_row [expr {$rows + [pitch 6] + 5.0}]
    set right [spines_at [expr {$right_row + [pitch 6] + 2.5}] $spine_step $outn $inn VSS]
    set y0 [expr {$y + 1.0 + $saturated_w / 2.0 + 1.8}]
    set saturated_p [well [row sg13_hv_pmos $saturated_w 6 $rows $y0 [list VSS $outp] [list $inp] \
        [list $outp VSS] $inp "" n $outp $left]]
    well [row sg13_hv_pmos $saturated_w 6 $right_row $y0 [list $outn VSS] [list $inn] \
        [list $outn VSS] $inn "" n $outn $right]
    set cursor [expr {[lindex $saturated_p 3] + 3.0}]
    well [stacked cursor sg13_hv_pmos $triode_w 6 $rows [list $outp VDD $outn] [list $inp $inn] \
        [list $outp VDD $outn] $inp $inn n VDD $left]
    return [expr {[dict get $right VSS] + 2.5}]
}

# Level shifter: the sink pair (ABBA, dummies at the ends) under the follower pair,
# both in the substrate between ties on VSS
proc shifter {x y follower_w follower_columns follower_gates inp inn outp outn} {
    global spine_step
    set sides [spines_at [expr {$x + 1.0}] $spine_step VSS NB $outp $outn VDD $inp $inn]
    set rows [rows_after $x 7]
    set cursor $y
    stacked cursor sg13_hv_nmos 4 2 $rows [list VSS VSS $outp VSS $outn VSS $outn VSS $outp VSS VSS] \
        [list "" NB NB NB NB NB NB NB NB ""] [list $outp VSS $outn] NB "" p VSS $sides
    stacked cursor sg13_hv_nmos $follower_w 2 $rows $follower_columns $follower_gates \
        [list $outp VDD $outn] $inp $inn p VSS $sides
    return [expr {$rows + 10 * [pitch 2] + 3.0}]
}

# Tail: the current source in a well on VDD under the carrier pair, common-centroid
# with dummies in its own well on TAIL
proc tail {x y} {
    global spine_step
    set sides [spines_at [expr {$x + 1.0}] $spine_step VDD PB TAIL SA SB YP YN]
    set rows [rows_after $x 7]
    set cursor $y
    set columns [list VDD]
    set gates {}
    for {set finger 0} {$finger < 10} {incr finger} {
        lappend columns [expr {$finger % 2 ? "VDD" : "TAIL"}]
        lappend gates PB
    }
    well [stacked cursor sg13_hv_pmos 8 2 $rows $columns $gates [list VDD TAIL] PB "" n VDD $sides]
    lassign [pair_row TAIL [centroid 12 0] SA YP SB YN] columns gates
    well [stacked cursor sg13_hv_pmos 10 2 $rows $columns $gates [list SA TAIL SB] YP YN n TAIL $sides]
    return [expr {$rows + 26 * [pitch 2] + 3.0}]
}

proc draw {} {
    global quad_fingers quad_rows output

    # Quad: each pair in its own well on its common source, rows of two-finger units in
    # ABBA order, reversed on every other row, so both devices of a pair share a centroid.
    set units [expr {$quad_fingers / $quad_rows}]
    if {$units * $quad_rows != $quad_fingers || $units % 2 || ($units % 4 && $quad_rows % 2)} {
        error "$quad_fingers fingers in $quad_rows rows give no common centroid"
    }
    set length [expr {(2 * $units + 2) * [pitch 10]}]
    set left [spines_at -6.0 -2.5 SB SA GP GN VSS]
    set right [spines_at [expr {$length + 5.5}] 2.5 XP XN]
    # XMQ1 and XMQ2 on SA, then XMQ3 and XMQ4 on SB with their drains crossed
    file mkdir [file dirname $output]
    set y 0.0
    set wells {}
    foreach {source drain_a drain_b} {SA GP GN SB GN GP} {
        set boxes {}
        for {set index 0} {$index < $quad_rows} {incr index} {
            lassign [pair_row $source [centroid $units [expr {$index % 2}]] $drain_a XP $drain_b XN] columns gates
            set sides [dict merge [dict filter $left key $source GP GN] $right]
            lappend boxes [row sg13_hv_pmos 10 10 0.0 $y $columns $gates [list GP $source GN] XP XN n $source $sides]
            # rows of a well share their tie strips
            set y [expr {$y + 13.0}]
        }
        lappend wells [well {*}$boxes]
        # a substrate tie between the two wells, which are on different nets
        set y [expr {$y + 5.0}]
    }
    # the wells' sizes for their capacitance to the substrate, which the extraction lacks
    set sizes [open [file rootname $output]_wells.txt w]
    foreach box $wells net {xmul_sa xmul_sb} {
        lassign $box well_x1 well_y1 well_x2 well_y2
        set width [expr {$well_x2 - $well_x1}]
        set height [expr {$well_y2 - $well_y1}]
        puts $sizes [format "%s %.1f %.1f" $net [expr {$width * $height}] [expr {2 * ($width + $height)}]]
    }
    close $sizes

    lassign [lindex $wells 0] x1 y1 - gap_low
    lassign [lindex $wells 1] - gap_high x2 y2

    # Guard ring around both wells and across the gap, 1 um clear of them, each well's
    # capacitance to the substrate then returns on a short path to VSS.
    set ring [list [expr {$x1 - 1.3}] [expr {$y1 - 1.3}] [expr {$x2 + 1.3}] [expr {$y2 + 1.3}]]
    guard {*}$ring
    set middle [expr {($gap_low + $gap_high) / 2.0}]
    rect hvpsd [expr {$x1 - 1.6}] [expr {$middle - 0.3}] [expr {$x2 + 1.6}] [expr {$middle + 0.3}]
    rect hvpsc [expr {$x1 - 0.7}] [expr {$middle - 0.08}] [expr {$x2 + 0.7}] [expr {$middle + 0.08}]
    rect m1 [expr {$x1 - 1.5}] [expr {$middle - 0.2}] [expr {$x2 + 1.5}] [expr {$middle + 0.2}]
    set vss [dict get $left VSS]
    rect m1 [expr {$vss - 0.5}] [expr {$middle - 0.2}] [expr {$x1 - 1.3}] [expr {$middle + 0.2}]
    to_spine VSS $vss [expr {$middle - 0.1}] [expr {$middle + 0.1}] 1
    lassign $ring - ring_bottom - ring_top

    # loads under the quad, next to its drain spines
    global load_l load_segments
    set half [expr {double($load_l) / $load_segments / 2.0 + 6.24}]
    loads [expr {$length / 2.0}] [expr {$ring_bottom - 2.0 - $half}] [dict get $left GP] [dict get $left GN] $vss

    # Channel over the top of the quad and the small blocks, quiet nets lowest. GP and GN
    # need no track: their spines join the quad's drains to the loads.
    set nets {VSS VDD SA SB XP XN NB PB TAIL YP YN XAP XAN YAP YAN AOP AON CARP CARN}
    set y [expr {$ring_top + 2.0}]
    lassign [channel [expr {$y - 12.0}] $nets] tracks top
    set x 0.0
    set x [attenuator $x $y 8.9 4 CARP CARN YAP YAN]
    # 22 um in three fingers of 7.33 um, on the 10 nm grid
    set x [shifter $x $y 7.33 {YP VDD YN VDD YP VDD YN} {YAP YAN YAN YAP YAP YAN} YAP YAN YP YN]
    set x [tail $x $y]
    set x [attenuator $x $y 3.9 8 AOP AON XAP XAN]
    set x [shifter $x $y 3 {XP VDD XN} {XAP XAN} XAP XAN XP XN]
    puts "core: small blocks end at x = $x, channel top at y = $top"

    finish $tracks {VDD VSS AOP AON CARP CARN NB PB}

    file mkdir [file dirname $output]
    gds write $output
}

drc off
cellname create core
load core
if {[catch draw message]} {
    puts stderr "layout/core.tcl: $message"
    exit 1
}
quit -noprompt
