# LU.b: every point of N+ Activ in PWell within 20 um of a pSD-PWell tie

namespace eval kdrules {
    variable latchup_layers {activ 1/0 nsd_block 7/21 psd 14/0 nwell 31/0 pwell_block 46/21}
}

# distance from every corner of a rectangle to every tie
proc kdrules::corner_distances {rect ties} {
    lassign $rect x1 y1 x2 y2
    set nearest [list Inf Inf Inf Inf]
    set upper Inf
    foreach tie $ties {
        lassign $tie a b c d
        set far 0.0
        set k 0
        foreach {x y} [list $x1 $y1 $x2 $y1 $x1 $y2 $x2 $y2] {
            set dx [expr {max($a - $x, 0.0, $x - $c)}]
            set dy [expr {max($b - $y, 0.0, $y - $d)}]
            set distance [expr {hypot($dx, $dy)}]
            if {$distance < [lindex $nearest $k]} {
                lset nearest $k $distance
            }
            set far [expr {max($far, $distance)}]
            incr k
        }
        set upper [expr {min($upper, $far)}]
    }
    list $nearest $upper
}

proc kdrules::box_distance {one two} {
    lassign $one x1 y1 x2 y2
    lassign $two a b c d
    expr {hypot(max($a - $x2, 0, $x1 - $c), max($b - $y2, 0, $y1 - $d))}
}

# Largest distance from an N+ area to its nearest tie, by branch and bound
# over sub-rectangles. The distance to one convex tie peaks at a corner, so
# min over ties of the farthest corner bounds a sub-rectangle from above and
# its corners bound it from below. A part is dropped once it can hold neither
# the worst point so far nor a point beyond the limit. The answer is a
# distance actually reached, at most tolerance below the exact maximum.
proc kdrules::area_worst {area ties limit tolerance global budget_name} {
    upvar 1 $budget_name budget
    set box [region::bbox $area]
    lassign [corner_distances $box $ties] - reach
    set near [lmap tie $ties {
        if {[box_distance $box $tie] > $reach} continue
        set tie
    }]

    set best -1.0
    set point {}
    set stack $area
    while {[llength $stack] > 0} {
        set rect [lindex $stack end]
        # unshared, so that the list shrinks in place
        set stack [lreplace $stack[set stack {}] end end]
        if {[incr budget -1] < 0} {
            error "rules: LU.b search did not converge"
        }

        lassign [corner_distances $rect $near] nearest upper
        lassign $rect x1 y1 x2 y2
        foreach distance $nearest {x y} [list $x1 $y1 $x2 $y1 $x1 $y2 $x2 $y2] {
            if {$distance > $best} {
                set best $distance
                set point [list $x $y]
            }
        }
        set global [expr {max($global, $best)}]
        if {$upper <= $best + $tolerance} {
            continue
        }
        if {$upper <= $limit && $upper <= $global + $tolerance} {
            continue
        }

        if {$x2 - $x1 >= $y2 - $y1} {
            set middle [expr {($x1 + $x2) / 2.0}]
            lappend stack [list $x1 $y1 $middle $y2] [list $middle $y1 $x2 $y2]
        } else {
            set middle [expr {($y1 + $y2) / 2.0}]
            lappend stack [list $x1 $y1 $x2 $middle] [list $x1 $middle $x2 $y2]
        }
    }
    list $best $point
}

# Returns a dict: worst (database units, "" without N+, Inf without a tie),
# point, violations, a list of {box worst point} for each N+ area with a
# point beyond the limit, and counts {N+ areas, ties}.
proc kdrules::lu_b {layers limit tolerance} {
    variable latchup_layers
    dict for {name key} $latchup_layers {
        set $name [expr {[dict exists $layers $key] ? [dict get $layers $key] : {}}]
    }
    set nplus [region::combine [list $activ $psd $nsd_block $nwell $pwell_block] {1 0 0 0 0}]
    set ties [region::combine [list $activ $psd $nwell $pwell_block] {1 1 0 0}]
    set areas [region::components $nplus]

    set counts [list [llength $areas] [llength [region::components $ties]]]
    if {[llength $areas] == 0} {
        return [dict create worst "" point {} violations {} counts $counts]
    }
    if {[llength $ties] == 0} {
        set violations [lmap area $areas {list [region::bbox $area] Inf {}}]
        return [dict create worst Inf point {} violations $violations counts $counts]
    }

    # farthest first, so that the others prune against a high worst
    set order [lsort -real -decreasing -index 0 [lmap area $areas {
        list [lindex [corner_distances [region::bbox $area] $ties] 1] $area
    }]]

    set global -1.0
    set point {}
    set violations {}
    set budget 2000000
    foreach item $order {
        set area [lindex $item 1]
        lassign [area_worst $area $ties $limit $tolerance $global budget] worst where
        if {$worst > $global} {
            set global $worst
            set point $where
        }
        if {$worst > $limit} {
            lappend violations [list [region::bbox $area] $worst $where]
        }
    }
    dict create worst $global point $point violations $violations counts $counts
}
