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

