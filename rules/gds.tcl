# GDSII stream reader: flattens one cell into rectangles on chosen layers

namespace eval kdrules::gds {}

# excess-64, base-16 real of eight bytes
proc kdrules::gds::real8 {bytes} {
    binary scan $bytes Wu word
    set mantissa [expr {$word & 0xffffffffffffff}]
    if {$mantissa == 0} {
        return 0.0
    }
    set exponent [expr {($word >> 56) & 0x7f}]
    set value [expr {$mantissa / double(1 << 56) * 16.0 ** ($exponent - 64)}]
    expr {$word >> 63 ? -$value : $value}
}

proc kdrules::gds::ascii {bytes} {
    string trimright $bytes \0
}

proc kdrules::gds::manhattan {points what} {
    foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
        if {$x1 != $x2 && $y1 != $y2} {
            error "$what has a non-Manhattan edge from ($x1, $y1) to ($x2, $y2)"
        }
    }
}

# Nonzero winding, so keyhole polygons with coincident cut edges come out right.
proc kdrules::gds::polygon_rects {points} {
    if {[lrange $points 0 1] ne [lrange $points end-1 end]} {
        lappend points {*}[lrange $points 0 1]
    }
    set edges {}
    set xs {}
    foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
        lappend xs $x1
        if {$y1 == $y2 && $x1 != $x2} {
            lappend edges [list $y1 [expr {min($x1, $x2)}] [expr {max($x1, $x2)}] \
                [expr {$x2 > $x1 ? 1 : -1}]]
        }
    }
    set xs [lsort -integer -unique $xs]
    set edges [lsort -integer -index 0 $edges]

    set rects {}
    foreach xa [lrange $xs 0 end-1] xb [lrange $xs 1 end] {
        set winding 0
        foreach edge $edges {
            lassign $edge y low high sign
            if {$low > $xa || $high < $xb} {
                continue
            }
            set before $winding
            incr winding $sign
            if {$before == 0 && $winding != 0} {
                set bottom $y
            } elseif {$before != 0 && $winding == 0 && $y > $bottom} {
                lappend rects [list $xa $bottom $xb $y]
            }
        }
    }
    return $rects
}

proc kdrules::gds::path_rects {points width pathtype begin end what} {
    set width [expr {abs($width)}]
    if {$width % 2} {
        error "$what has an odd width of $width database units"
    }
    set half [expr {$width / 2}]
    switch -- $pathtype {
        0 { set begin 0; set end 0 }
        2 { set begin $half; set end $half }
        4 {}
        default { error "$what has path type $pathtype (round or unknown ends)" }
    }

    set rects {}
    set last [expr {[llength $points] / 2 - 2}]
    for {set i 0} {$i <= $last} {incr i} {
        lassign [lrange $points [expr {2 * $i}] [expr {2 * $i + 3}]] x1 y1 x2 y2
        if {$x1 == $x2 && $y1 == $y2} {
            continue
        }
        # joints get half a width so that corners are filled
        set head [expr {$i == 0 ? $begin : $half}]
        set tail [expr {$i == $last ? $end : $half}]
        if {$y1 == $y2} {
            set direction [expr {$x2 > $x1 ? 1 : -1}]
            set xa [expr {$x1 - $direction * $head}]
            set xb [expr {$x2 + $direction * $tail}]
            lappend rects [list [expr {min($xa, $xb)}] [expr {$y1 - $half}] \
                [expr {max($xa, $xb)}] [expr {$y1 + $half}]]
        } else {
            set direction [expr {$y2 > $y1 ? 1 : -1}]
            set ya [expr {$y1 - $direction * $head}]
            set yb [expr {$y2 + $direction * $tail}]
            lappend rects [list [expr {$x1 - $half}] [expr {min($ya, $yb)}] \
                [expr {$x1 + $half}] [expr {max($ya, $yb)}]]
        }
    }
    return $rects
}

# Returns a dict: dbu (um), cell, layers (key "layer/datatype" to rectangles
# {x1 y1 x2 y2} in database units), cells (every structure name).
proc kdrules::gds::read {path top keys} {
    if {![file isfile $path] || ![file readable $path]} {
        error "rules: no GDS file at $path"
    }
    set channel [open $path rb]
    set data [::read $channel]
    close $channel

    set keep [dict create]
    foreach key $keys {
        dict set keep $key 1
    }
    set structures [dict create]
    set size [string length $data]
    set position 0
    set ended 0
    set dbu ""
    set cell ""

    while {$position + 4 <= $size} {
        binary scan $data @${position}Sucucu length type datatype
        if {$length < 4 || $length % 2 || $position + $length > $size} {
            error "rules: $path is garbled or truncated at byte $position"
        }
        set body [string range $data [expr {$position + 4}] [expr {$position + $length - 1}]]
        incr position $length

        switch -- $type {
            3 {
                set dbu [expr {[real8 [string range $body 8 15]] * 1e6}]
            }
            4 {
                set ended 1
                break
            }
            5 {
                set cell ""
                set shapes [dict create]
                set references {}
            }
            6 {
                set cell [ascii $body]
            }
            7 {
                if {$cell eq ""} {
                    error "rules: $path has a structure without a name"
                }
                dict set structures $cell [list $shapes $references]
            }
            8 - 9 - 10 - 11 - 12 - 21 - 45 {
                set kind $type
                set layer ""
                set purpose 0
                set width 0
                set pathtype 0
                set begin 0
                set end 0
                set strans 0
                set magnification 1.0
                set angle 0.0
                set points {}
                set columns 1
                set rows 1
            }
            13 { binary scan $body Su layer }
            14 - 46 { binary scan $body Su purpose }
            15 { binary scan $body I width }
            33 { binary scan $body S pathtype }
            48 { binary scan $body I begin }
            49 { binary scan $body I end }
            16 { binary scan $body I* points }
            18 { set reference [ascii $body] }
            19 { binary scan $body SS columns rows }
            26 { binary scan $body Su strans }
            27 { set magnification [real8 $body] }
            28 { set angle [real8 $body] }
            17 {
                set what "rules: $path: cell $cell, layer $layer/$purpose"
                switch -- $kind {
                    8 - 45 - 9 {
                        if {![dict exists $keep $layer/$purpose]} {
                            continue
                        }
                        if {[llength $points] < 4} {
                            error "$what has a shape with [llength $points] coordinates"
                        }
                        manhattan $points $what
                        if {$kind == 9} {
                            set rects [path_rects $points $width $pathtype $begin $end $what]
                        } else {
                            set rects [polygon_rects $points]
                        }
                        dict lappend shapes $layer/$purpose {*}$rects
                    }
                    10 - 11 {
                        if {$strans & 0x6} {
                            error "rules: $path: cell $cell places $reference with an absolute angle or magnification"
                        }
                        set mirror [expr {($strans & 0x8000) != 0}]
                        if {$kind == 10} {
                            lappend references [list $reference $mirror $angle $magnification {*}[lrange $points 0 1]]
                        } else {
                            lassign $points x0 y0 xc yc xr yr
                            for {set c 0} {$c < $columns} {incr c} {
                                for {set r 0} {$r < $rows} {incr r} {
                                    set x [expr {round($x0 + ($xc - $x0) * $c / double($columns) + ($xr - $x0) * $r / double($rows))}]
                                    set y [expr {round($y0 + ($yc - $y0) * $c / double($columns) + ($yr - $y0) * $r / double($rows))}]
                                    lappend references [list $reference $mirror $angle $magnification $x $y]
                                }
                            }
                        }
                    }
                }
                set kind ""
            }
        }
    }

    if {!$ended} {
        error "rules: $path is truncated (no end of library)"
    }
    if {$dbu eq "" || $dbu <= 0} {
        error "rules: $path has no units"
    }
    if {$top eq ""} {
        set top [top_cell $structures $path]
    }
    if {![dict exists $structures $top]} {
        error "rules: $path has no cell $top (cells: [lsort [dict keys $structures]])"
    }

    variable flat [dict create]
    variable visiting [dict create]
    set layers [flatten $structures $top]
    unset flat visiting
    return [dict create dbu $dbu cell $top layers $layers cells [dict keys $structures]]
}

proc kdrules::gds::top_cell {structures path} {
    set used [dict create]
    dict for {name structure} $structures {
        foreach reference [lindex $structure 1] {
            dict set used [lindex $reference 0] 1
        }
    }
    set tops [lmap name [dict keys $structures] {
        if {[dict exists $used $name]} continue
        set name
    }]
    if {[llength $tops] != 1} {
        error "rules: $path has [llength $tops] top cells ([lsort $tops]), name one"
    }
    lindex $tops 0
}

# flattened layers of one structure, kept for every later reference to it
proc kdrules::gds::flatten {structures name} {
    variable flat
    variable visiting
    if {[dict exists $flat $name]} {
        return [dict get $flat $name]
    }
    if {![dict exists $structures $name]} {
        error "rules: cell $name is referenced but not in the file"
    }
    if {[dict exists $visiting $name]} {
        error "rules: cell $name references itself"
    }
    dict set visiting $name 1

    lassign [dict get $structures $name] layers references
    foreach reference $references {
        lassign $reference child mirror angle magnification dx dy
        set inner [flatten $structures $child]
        if {[dict size $inner] == 0} {
            continue
        }
        set quarter [expr {$angle / 90.0}]
        if {abs($quarter - round($quarter)) > 1e-9} {
            error "rules: cell $name places $child at $angle degrees"
        }
        set turn [expr {int(round($quarter)) & 3}]
        dict for {key rects} $inner {
            set placed {}
            foreach rect $rects {
                lassign $rect x1 y1 x2 y2
                if {$mirror} {
                    lassign [list [expr {-$y2}] [expr {-$y1}]] y1 y2
                }
                if {$magnification != 1.0} {
                    foreach variable {x1 y1 x2 y2} {
                        set $variable [expr {round([set $variable] * $magnification)}]
                    }
                }
                switch -- $turn {
                    0 { set rect [list $x1 $y1 $x2 $y2] }
                    1 { set rect [list [expr {-$y2}] $x1 [expr {-$y1}] $x2] }
                    2 { set rect [list [expr {-$x2}] [expr {-$y2}] [expr {-$x1}] [expr {-$y1}]] }
                    3 { set rect [list $y1 [expr {-$x2}] $y2 [expr {-$x1}]] }
                }
                lassign $rect x1 y1 x2 y2
                lappend placed [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
            }
            dict lappend layers $key {*}$placed
        }
    }

    dict unset visiting $name
    dict set flat $name $layers
    return $layers
}
