# Layout of the bias from the kit's Magic device generators, written to build/bias/bias.gds.
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/bias.tcl

# rppd: width, total length and series segments
set resistor_w 2
set resistor_l 108
set resistor_segments 2

# start-up pull-up: PMOS of 0.4u/10u in series in one diffusion
set pullup_devices 10

set output build/bias/bias.gds

source [file join [file dirname [info script]] draw.tcl]

# One row of fingers at least 3 um wide, column 0 at (x0, y0), as in the core.
#   columns  net of each source/drain column
#   gates    net of each finger; "" is a dummy, its gate tied to its outer column
#   bands    column nets, one Metal2 line each, top to bottom
#   top      gate net on the Metal3 bus over the upper poly heads
#   tapkind, tapnet  tie strips above and below
#   sides    net -> x of its spine
proc row {type w l x0 y0 columns gates bands top tapkind tapnet sides} {
    set nf [llength $gates]
    set pitch [pitch $l]
    set x1 [expr {$x0 + $nf * $pitch}]
    place [device $type $w $l $nf] [expr {($x0 + $x1) / 2.0}] $y0

    set span [expr {$w - 0.6}]
    set count [llength $bands]
    set height [expr {min(1.5, ($span - ($count - 1) * 0.5) / $count)}]
    set gap [expr {$count > 1 ? ($span - $count * $height) / ($count - 1) : 0}]
    set index 0
    foreach net $bands {
        set high [expr {$y0 + $span / 2.0 - $index * ($height + $gap)}]
        set low [expr {$high - $height}]
        incr index
        set left [expr {$x0 - 0.15}]
        set right [expr {$x1 + 0.15}]
        if {[dict exists $sides $net]} {
            set spine [dict get $sides $net]
            set left [expr {min($left, $spine - 0.5)}]
            set right [expr {max($right, $spine + 0.5)}]
            to_spine $net $spine [expr {$low + 0.1}] [expr {$high - 0.1}] 2
        }
        rect m2 $left $low $right $high
        for {set column 0} {$column <= $nf} {incr column} {
            if {[lindex $columns $column] eq $net} {
                set x [expr {$x0 + $column * $pitch}]
                rect via1 [expr {$x - 0.1}] [expr {$low + 0.1}] [expr {$x + 0.1}] [expr {$high - 0.1}]
            }
        }
    }

    set head [head $w]
    set half [expr {min(1.0, ($l - 0.62) / 2.0)}]
    for {set finger 0} {$finger < $nf} {incr finger} {
        set x [expr {$x0 + ($finger + 0.5) * $pitch}]
        set net [lindex $gates $finger]
        if {$net eq ""} {
            set outer [expr {$finger == 0 ? $x0 : $x1}]
            rect m1 [expr {min($outer - 0.13, $x - 0.2)}] [expr {$y0 + $head - 0.52}] \
                [expr {max($outer + 0.13, $x + 0.2)}] [expr {$y0 + $head + 0.1}]
        } elseif {$net eq $top} {
            rect via2 [expr {$x - $half}] [expr {$y0 + $head - 0.1}] [expr {$x + $half}] [expr {$y0 + $head + 0.1}]
        } else {
            error "gate $net of finger $finger is not on the bus"
        }
    }
    gate_bus $top $x0 $x1 [expr {$y0 + $head + 0.15}] $sides

    set strip [expr {$w / 2.0 + 1.5}]
    foreach y [list [expr {$y0 + $strip}] [expr {$y0 - $strip}]] {
        tie_strip $tapkind $tapnet $x0 $x1 $y $sides
    }
    return [list [expr {$x0 - 0.5}] [expr {$y0 - $strip - 0.3}] [expr {$x1 + 0.5}] [expr {$y0 + $strip + 0.3}]]
}

# Metal3 bus over a row's upper poly heads, out to its spine
proc gate_bus {net x0 x1 y sides} {
    set left $x0
    set right $x1
    if {[dict exists $sides $net]} {
        set spine [dict get $sides $net]
        set left [expr {min($left, $spine - 0.5)}]
        set right [expr {max($right, $spine + 0.5)}]
        to_spine $net $spine [expr {$y - 0.3}] [expr {$y + 0.3}] 3
    }
    rect m3 $left [expr {$y - 0.4}] $right [expr {$y + 0.4}]
}

# tie strip centred on y, its Metal1 out to the spine of its net
proc tie_strip {kind net x0 x1 y sides} {
    tie $kind $x0 [expr {$y - 0.3}] $x1 [expr {$y + 0.3}]
    if {[dict exists $sides $net]} {
        set spine [dict get $sides $net]
        rect m1 [expr {min($x0, $spine - 0.5)}] [expr {$y - 0.2}] [expr {max($x1, $spine + 0.5)}] [expr {$y + 0.2}]
        to_spine $net $spine [expr {$y - 0.1}] [expr {$y + 0.1}] 1
    }
}

# Metal2 from a point out to a spine, with its via1 at the point
proc to_side {net x y sides} {
    set spine [dict get $sides $net]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect m2 [expr {min($x, $spine) - 0.2}] [expr {$y - 0.2}] [expr {max($x, $spine) + 0.2}] [expr {$y + 0.2}]
    to_spine $net $spine [expr {$y - 0.1}] [expr {$y + 0.1}] 2
}

# Metal5 tracks, bottom up; returns them and the top
proc channel {bottom nets} {
    set tracks [dict create]
    set y $bottom
    foreach net $nets {
        set width [expr {$net in {VDD VSS} ? 2.0 : 1.0}]
        dict set tracks $net [list [expr {$y + $width / 2.0}] $width]
        set y [expr {$y + $width + 1.5}]
    }
    return [list $tracks $y]
}

# Spines up to their tracks, tracks between their spines. Ports are labelled on
# their tracks, and so is ST, which the testbenches read as an inner net.
proc finish {tracks ports labels} {
    global spines
    dict for {key ys} $spines {
        lassign $key net x
        lassign [dict get $tracks $net] track width
        lappend ys $track
        lassign [spine $net $x $ys] low high
        stack 4 5 [expr {$x - 0.3}] [expr {$track - 0.3}] [expr {$x + 0.3}] [expr {$track + 0.3}]
        dict lappend ends $net $x
    }
    dict for {net xs} $ends {
        lassign [dict get $tracks $net] track width
        set left [expr {[tcl::mathfunc::min {*}$xs] - 0.6}]
        set right [expr {[tcl::mathfunc::max {*}$xs] + 0.6}]
        rect m5 $left [expr {$track - $width / 2.0}] $right [expr {$track + $width / 2.0}]
        if {$net in $ports || $net in $labels} {
            rect m5 $left [expr {$track - 0.3}] [expr {$left + 1.2}] [expr {$track + 0.3}]
            label $net c m5
            if {$net in $ports} {
                select area label
                port make
                select clear
            }
        }
    }
    foreach net $ports {
        if {![dict exists $ends $net]} {error "port $net reaches no spine"}
    }
}

# rppd segments side by side in a substrate ring, its VSS spine reached at y = tap;
# the tops are joined in pairs
# and the bottoms alternately, so a string of an even count starts and ends at
# the bottom: its first segment (rightmost) on RS, its last on the ring
proc resistor {cx cy tap sides} {
    global resistor_w resistor_l resistor_segments
    if {$resistor_segments % 2} {error "an odd count of segments ends at the top"}
    set length [snap [expr {double($resistor_l) / $resistor_segments}]]
    set pitch [expr {$resistor_w + 0.48}]
    set half_width [expr {($resistor_segments * $pitch - 0.48) / 2.0}]
    # the generator ends the poly 0.43 um and centres the contact 0.24 um past the body
    set poly_end [expr {$length / 2.0 + 0.43}]
    set pad [expr {$length / 2.0 + 0.24}]
    set ring_x [expr {$half_width + 2.0}]
    set ring_y [expr {$poly_end + 2.0}]

    set name [string map {. p} "bias_rppd_w${resistor_w}_l${length}_nx${resistor_segments}"]
    cellname create $name
    load $name
    set params [dict create w $resistor_w l $length nx $resistor_segments bar 0 guard 0 doports 0]
    sg13g2::rppd_draw [dict merge [sg13g2::rppd_defaults] $params]
    # Magic writes rppd without EXTBlock, so it goes in as a mask hint over the array
    units microns
    property MASKHINTS_EXTBLOCK [list [expr {-$half_width - 0.18}] [expr {-$poly_end - 0.18}] \
        [expr {$half_width + 0.18}] [expr {$poly_end + 0.18}]]
    units internal
    load bias
    place $name $cx $cy

    foreach sign {1 -1} {
        set y [expr {$cy + $sign * $ring_y}]
        set edge [expr {$cx + $sign * $ring_x}]
        tie p [expr {$cx - $ring_x - 0.3}] [expr {$y - 0.3}] [expr {$cx + $ring_x + 0.3}] [expr {$y + 0.3}]
        tie p [expr {$edge - 0.3}] [expr {$cy - $ring_y + 0.3}] [expr {$edge + 0.3}] [expr {$cy + $ring_y - 0.3}]
        rect m1 [expr {$edge - 0.2}] [expr {$cy - $ring_y}] [expr {$edge + 0.2}] [expr {$cy + $ring_y}]
    }
    set vss [dict get $sides VSS]
    rect m1 [expr {$cx + $ring_x}] [expr {$tap - 0.2}] [expr {$vss + 0.5}] [expr {$tap + 0.2}]
    to_spine VSS $vss [expr {$tap - 0.1}] [expr {$tap + 0.1}] 1

    # segment joins on the generator's Metal2 pads, from the right
    set xs {}
    for {set index [expr {$resistor_segments - 1}]} {$index >= 0} {incr index -1} {
        lappend xs [expr {$cx + ($index - ($resistor_segments - 1) / 2.0) * $pitch}]
    }
    for {set index 0} {$index < $resistor_segments - 1} {incr index} {
        set side [expr {$index % 2 ? -1 : 1}]
        set y [expr {$cy + $side * $pad}]
        rect m2 [lindex $xs [expr {$index + 1}]] [expr {$y - 0.185}] [lindex $xs $index] [expr {$y + 0.185}]
    }
    set bottom [expr {$cy - $pad}]
    to_side RS [lindex $xs 0] $bottom $sides
    set last [lindex $xs end]
    rect m2 [expr {$last - 0.3}] [expr {$cy - $ring_y}] [expr {$last + 0.3}] $bottom
    rect via1 [expr {$last - 0.3}] [expr {$cy - $ring_y - 0.1}] [expr {$last + 0.3}] [expr {$cy - $ring_y + 0.1}]
}

# The pull-up stack: one PMOS of ten fingers in series from VDD (column 0) to ST,
# gates on VSS. Column 0 hooks up to the well's tie strip, the last column goes
# down and out to the ST spine under the row. Returns the row's box.
proc pullup {x0 y0 left right} {
    global pullup_devices
    set w 0.4
    set l 10
    set pitch [pitch $l]
    set x1 [expr {$x0 + $pullup_devices * $pitch}]
    place [device sg13_hv_pmos $w $l $pullup_devices] [expr {($x0 + $x1) / 2.0}] $y0

    set strip [expr {$y0 + 2.0}]
    tie_strip n VDD $x0 $x1 $strip $left
    # column stubs no taller than the generator's own, clear of the poly heads
    rect m1 [expr {$x0 - 1.0}] [expr {$y0 - 0.13}] [expr {$x0 + 0.13}] [expr {$y0 + 0.13}]
    rect m1 [expr {$x0 - 1.0}] [expr {$y0 - 0.13}] [expr {$x0 - 0.6}] $strip

    rect m1 [expr {$x1 - 0.13}] [expr {$y0 - 0.13}] [expr {$x1 + 1.5}] [expr {$y0 + 0.13}]
    rect m1 [expr {$x1 + 1.0}] [expr {$y0 - 0.2}] [expr {$x1 + 1.5}] [expr {$y0 + 0.2}]
    rect via1 [expr {$x1 + 1.2}] [expr {$y0 - 0.1}] [expr {$x1 + 1.4}] [expr {$y0 + 0.1}]
    rect m2 [expr {$x1 + 1.1}] [expr {$y0 - 2.2}] [expr {$x1 + 1.5}] [expr {$y0 + 0.2}]
    set spine [dict get $right ST]
    rect m2 [expr {min($spine - 0.5, $x1 + 1.1)}] [expr {$y0 - 2.2}] [expr {max($spine + 0.5, $x1 + 1.5)}] [expr {$y0 - 1.8}]
    to_spine ST $spine [expr {$y0 - 2.1}] [expr {$y0 - 1.9}] 2

    # the inner columns' contacts alone have too little Metal1
    for {set column 1} {$column < $pullup_devices} {incr column} {
        set x [expr {$x0 + $column * $pitch}]
        rect m1 [expr {$x - 0.2}] [expr {$y0 - 0.13}] [expr {$x + 0.2}] [expr {$y0 + 0.13}]
    }

    for {set finger 0} {$finger < $pullup_devices} {incr finger} {
        set x [expr {$x0 + ($finger + 0.5) * $pitch}]
        rect via2 [expr {$x - 1.0}] [expr {$y0 + [head $w] - 0.1}] [expr {$x + 1.0}] [expr {$y0 + [head $w] + 0.1}]
    }
    gate_bus VSS $x0 $x1 [expr {$y0 + [head $w] + 0.15}] $left
    return [list [expr {$x0 - 1.5}] [expr {$y0 - 1.0}] [expr {$x1 + 1.5}] [expr {$strip + 0.3}]]
}

# XMS1, 1u by 1u, too narrow for bands: NB leaves its left column through Metal1
# round to the left and under the device, PB its right column straight out, both
# on Metal2 to the spines on the right; the gate ST on a Metal3 bus
proc injector {cx cy sides} {
    place [device sg13_hv_nmos 1 1 1] $cx $cy
    set column [expr {[pitch 1] / 2.0}]
    set left [expr {$cx - $column}]
    set right [expr {$cx + $column}]
    rect m1 [expr {$left - 1.2}] [expr {$cy - 0.2}] [expr {$left + 0.13}] [expr {$cy + 0.2}]
    rect m1 [expr {$left - 1.2}] [expr {$cy - 2.2}] [expr {$left - 0.8}] [expr {$cy + 0.2}]
    to_side NB [expr {$left - 1.0}] [expr {$cy - 2.0}] $sides
    to_side PB $right $cy $sides
    set head [head 1]
    rect via2 [expr {$cx - 0.19}] [expr {$cy + $head - 0.1}] [expr {$cx + 0.19}] [expr {$cy + $head + 0.1}]
    gate_bus ST [expr {$cx - 0.5}] [expr {$cx + 0.5}] [expr {$cy + $head + 0.15}] $sides
    tie_strip p VSS [expr {$cx - 1.5}] [expr {$cx + 1.5}] [expr {$cy + 2.8}] $sides
}

proc draw {} {
    global output

    set left [spines_at -3.0 -2.5 VSS VDD NB PB RS]
    set startup_x 60.0
    set right [spines_at [expr {$startup_x + 10.0}] 2.5 VSS NB PB ST]

    # pull-up stack along the bottom, in its own well
    well [pullup 1.0 0.0 $left $right]

    # NMOS mirror, 1:4 in 4u units: rows B, A, B sharing tie strips, so both
    # devices have their centroid on the middle row's unit; dummies at the ends
    set pitch [pitch 2]
    set y 11.0
    foreach kind {B A B} {
        if {$kind eq "B"} {
            row sg13_hv_nmos 4 2 0.0 $y {RS RS PB RS RS} {"" NB NB ""} {PB RS} NB p VSS $left
        } else {
            row sg13_hv_nmos 4 2 [expr {$pitch / 2.0}] $y {VSS VSS NB NB} {"" NB ""} {NB VSS} NB p VSS $left
        }
        set y [expr {$y + 7.0}]
    }

    # PMOS pair side by side on a shared VDD column, dummies at the ends
    well [row sg13_hv_pmos 8 2 0.0 39.0 {PB PB VDD NB NB} {"" PB PB ""} {PB VDD NB} PB n VDD $left]

    # start-up apart from the mirrors: XMS3 under XMS1
    row sg13_hv_nmos 4 2 $startup_x 11.0 {VSS ST} {NB} {ST VSS} NB p VSS $right
    injector [expr {$startup_x + 2.0}] 19.0 $right

    # ring to VSS between the mirror rows and the PMOS well, clear of the rows' buses
    resistor -20.5 27.0 31.0 $left

    lassign [channel 49.0 {VSS VDD NB PB RS ST}] tracks top
    finish $tracks {VDD VSS NB PB} {ST}

    file mkdir [file dirname $output]
    gds write $output
}

drc off
cellname create bias
load bias
if {[catch draw message]} {
    puts stderr "layout/bias.tcl: $message"
    exit 1
}
quit -noprompt
