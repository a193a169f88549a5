# Drawing steps shared by the block scripts, sourced after the kit's generators are loaded.

# geometry, in um on the 5 nm grid
proc snap {value} {
    return [format %.3f [expr {round($value * 200) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

# cuts from metal lower up to metal upper over one box, 0.1 um pads on every metal
proc stack {lower upper x1 y1 x2 y2} {
    for {set level $lower} {$level <= $upper} {incr level} {
        rect m$level [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
    }
    for {set level $lower} {$level < $upper} {incr level} {
        rect via$level $x1 $y1 $x2 $y2
    }
}

# well or substrate tie: diffusion over the box, contacts and Metal1 along its middle
proc tie {kind x1 y1 x2 y2} {
    rect [expr {$kind eq "n" ? "hvnsd" : "hvpsd"}] $x1 $y1 $x2 $y2
    set contact [expr {$kind eq "n" ? "hvnsc" : "hvpsc"}]
    if {$x2 - $x1 > $y2 - $y1} {
        set y [expr {($y1 + $y2) / 2.0}]
        rect $contact [expr {$x1 + 0.1}] [expr {$y - 0.08}] [expr {$x2 - 0.1}] [expr {$y + 0.08}]
        rect m1 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    } else {
        set x [expr {($x1 + $x2) / 2.0}]
        rect $contact [expr {$x - 0.08}] [expr {$y1 + 0.1}] [expr {$x + 0.08}] [expr {$y2 - 0.1}]
        rect m1 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
    }
}

# one cell for each device shape, drawn by the generator at its origin
proc device {type w l nf} {
    set parent [cellname list self]
    set name [string map {. p} "${parent}_${type}_w${w}_l${l}_nf${nf}"]
    if {$name ni [cellname list allcells]} {
        cellname create $name
        load $name
        set params [dict create w $w l $l nf $nf guard 0 viasrc 0 viadrn 0 viagate 100 doports 0]
        sg13g2::${type}_draw [dict merge [sg13g2::${type}_defaults] $params]
        load $parent
    }
    return $name
}

# finger pitch and poly head offset of the generator's devices, from the kit's rules
proc pitch {l} {
    return [expr {$l + 2 * [dict get $sg13g2::ruleset gate_to_diffcont]}]
}

proc head {w} {
    return [expr {$w / 2.0 + [dict get $sg13g2::ruleset gate_to_polycont]}]
}

proc place {cell x y} {
    box 0 0 0 0
    getcell $cell child 0 0 parent [snap $x]um [snap $y]um
}

# n-well 1 um around the boxes of its rows; returns the well's box
proc well {args} {
    lassign [lindex $args 0] x1 y1 x2 y2
    foreach box $args {
        lassign $box left bottom right top
        set x1 [expr {min($x1, $left)}]
        set y1 [expr {min($y1, $bottom)}]
        set x2 [expr {max($x2, $right)}]
        set y2 [expr {max($y2, $top)}]
    }
    set box [list [expr {$x1 - 1.0}] [expr {$y1 - 1.0}] [expr {$x2 + 1.0}] [expr {$y2 + 1.0}]]
    rect nwell {*}$box
    return $box
}

# spine "net x" -> y of every spot that reaches it
set spines [dict create]

# Every net leaves its row on a vertical Metal4 spine, and the block's own finish step
# draws each spine at the end from its lowest spot to its highest or to the net's
# track, so no spine may share x with another net's.
proc to_spine {net x y1 y2 lower} {
    global spines
    stack $lower 4 [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] $y2
    dict lappend spines "$net $x" $y1 $y2
}

# Metal4 spine of a net at x over its spots ys; returns its ends. It stops on a spine of
# another net less than 2 um away in x whose span it would meet.
set drawn_spines {}

proc spine {net x ys} {
    global drawn_spines
    set low [expr {[tcl::mathfunc::min {*}$ys] - 0.4}]
    set high [expr {[tcl::mathfunc::max {*}$ys] + 0.4}]
    foreach other $drawn_spines {
        lassign $other other_net other_x other_low other_high
        set overlap [expr {$low < $other_high + 0.5 && $other_low < $high + 0.5}]
        if {$other_net ne $net && abs($other_x - $x) < 2.0 && $overlap} {
            error "spine of $net at x = $x runs into the spine of $other_net at x = $other_x"
        }
    }
    lappend drawn_spines [list $net $x $low $high]
    rect m4 [expr {$x - 0.6}] $low [expr {$x + 0.6}] $high
    return [list $low $high]
}

# spine positions of nets, step apart from x
proc spines_at {x step args} {
    set sides [dict create]
    foreach net $args {
        dict set sides $net $x
        set x [expr {$x + $step}]
    }
    return $sides
}

# One row of fingers with its column 0 at (x0, y0).
#   columns  net of each source/drain column
#   gates    net of each finger; "" is a dummy, its gate tied to its outer column
#   bands    column nets, one Metal2 line each, top to bottom
#   top, bottom  gate nets on the Metal3 buses over the upper and lower poly heads
#   tapkind, tapnet  tie strips above and below (n in a well, p in the substrate)
#   sides    net -> x of its spine
# Returns the box of the row with its tie strips.
proc row {type w l x0 y0 columns gates bands top bottom tapkind tapnet sides} {
    set nf [llength $gates]
    set pitch [pitch $l]
    set x1 [expr {$x0 + $nf * $pitch}]
    place [device $type $w $l $nf] [expr {($x0 + $x1) / 2.0}] $y0

    # Metal2 lines, narrow over the gates and full length so that every finger sees the same metal
    set span [expr {$w - 0.6}]
    set count [llength $bands]
    set height [expr {min(1.5, ($span - ($count - 1) * 0.5) / $count)}]
    set gap [expr {$count > 1 ? ($span - $count * $height) / ($count - 1) : 0}]
    set index 0
    foreach net $bands {
        set high [expr {$y0 + $span / 2.0 - $index * ($height + $gap)}]
        set low [expr {$high - $height}]
        incr index
        set xs {}
        for {set column 0} {$column <= $nf} {incr column} {
            if {[lindex $columns $column] eq $net} {lappend xs [expr {$x0 + $column * $pitch}]}
        }
        set left [expr {$x0 - 0.15}]
        set right [expr {$x1 + 0.15}]
        if {[dict exists $sides $net]} {
            set spine [dict get $sides $net]
            set left [expr {min($left, $spine - 0.5)}]
            set right [expr {max($right, $spine + 0.5)}]
            to_spine $net $spine [expr {$low + 0.1}] [expr {$high - 0.1}] 2
        }
        rect m2 $left $low $right $high
        foreach x $xs {
            rect via1 [expr {$x - 0.1}] [expr {$low + 0.1}] [expr {$x + 0.1}] [expr {$high - 0.1}]
        }
    }

    # gates to their bus, dummies to their outer column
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
        } elseif {$net eq $bottom} {
            rect via2 [expr {$x - $half}] [expr {$y0 - $head - 0.1}] [expr {$x + $half}] [expr {$y0 - $head + 0.1}]
        } else {
            error "gate $net of finger $finger is on neither bus"
        }
    }
    foreach net [list $top $bottom] sign {1 -1} {
        if {$net eq ""} continue
        set y [expr {$y0 + $sign * ($head + 0.15)}]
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

    # tie strips, shared with the next row of a well
    set strip [expr {$w / 2.0 + 1.5}]
    foreach y [list [expr {$y0 + $strip}] [expr {$y0 - $strip}]] {
        tie $tapkind $x0 [expr {$y - 0.3}] $x1 [expr {$y + 0.3}]
        # out to the spine on Metal2, over any guard ring between
        if {[dict exists $sides $tapnet]} {
            set spine [dict get $sides $tapnet]
            set end [expr {$spine < $x0 ? $x0 + 0.4 : $x1 - 0.4}]
            rect via1 [expr {$end - 0.1}] [expr {$y - 0.1}] [expr {$end + 0.1}] [expr {$y + 0.1}]
            rect m2 [expr {min($end, $spine) - 0.5}] [expr {$y - 0.25}] [expr {max($end, $spine) + 0.5}] [expr {$y + 0.25}]
            to_spine $tapnet $spine [expr {$y - 0.1}] [expr {$y + 0.1}] 2
        }
    }

    return [list [expr {$x0 - 0.5}] [expr {$y0 - $strip - 0.3}] [expr {$x1 + 0.5}] [expr {$y0 + $strip + 0.3}]]
}

# unit letters of a common-centroid row: ABBA repeated, reversed on odd rows
proc centroid {units reversed} {
    set letters {}
    for {set unit 0} {$unit < $units} {incr unit} {
        lappend letters [string index ABBA [expr {$unit % 4}]]
    }
    return [expr {$reversed ? [lreverse $letters] : $letters}]
}

# columns and gates of a row of two-finger units (source, drain, source) with a
# shorted dummy at each end
proc pair_row {source letters drain_a gate_a drain_b gate_b} {
    set columns [list $source $source]
    set gates [list ""]
    foreach letter $letters {
        set drain [expr {$letter eq "A" ? $drain_a : $drain_b}]
        set gate [expr {$letter eq "A" ? $gate_a : $gate_b}]
        lappend columns $drain $source
        lappend gates $gate $gate
    }
    lappend columns $source
    lappend gates ""
    return [list $columns $gates]
}
