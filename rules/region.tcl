# Manhattan regions as rectangles {x1 y1 x2 y2} in database units

namespace eval kdrules::region {}

# Sweeps x over several rectangle sets and keeps the points where each set
# covers (literal 1) or does not cover (literal 0) the point. The result is a
# list of slabs {xa xb {y1 y2 y1 y2 ...}}, empty slabs left out and equal
# neighbours joined.
proc kdrules::region::slabs {sets literals} {
    if {1 ni $literals} {
        error "region: a combination needs at least one covering set"
    }
    set xs {}
    set queue {}
    set index 0
    foreach rects $sets {
        foreach rect $rects {
            lassign $rect x1 y1 x2 y2
            if {$x1 < $x2 && $y1 < $y2} {
                lappend xs $x1 $x2
                lappend queue [list $x1 $x2 $y1 $y2 $index]
            }
        }
        incr index
    }
    set xs [lsort -integer -unique $xs]
    set queue [lsort -integer -index 0 $queue]
    set total [llength $queue]

    set next 0
    set active {}
    set result {}
    foreach xa [lrange $xs 0 end-1] xb [lrange $xs 1 end] {
        set active [lmap item $active {
            if {[lindex $item 1] <= $xa} continue
            set item
        }]
        while {$next < $total && [lindex $queue $next 0] <= $xa} {
            lappend active [lindex $queue $next]
            incr next
        }

        set events {}
        foreach item $active {
            lassign $item - - y1 y2 set
            lappend events [list $y1 $set 1] [list $y2 $set -1]
        }
        set events [lsort -integer -index 0 $events]
        set counts [lrepeat [llength $sets] 0]
        set intervals {}
        set inside 0
        set count [llength $events]
        for {set i 0} {$i < $count} {} {
            set y [lindex $events $i 0]
            while {$i < $count && [lindex $events $i 0] == $y} {
                lassign [lindex $events $i] - set step
                lset counts $set [expr {[lindex $counts $set] + $step}]
                incr i
            }
            set now 1
            foreach covered $counts literal $literals {
                if {($covered > 0) != $literal} {
                    set now 0
                    break
                }
            }
            if {$now != $inside} {
                lappend intervals $y
                set inside $now
            }
        }
        if {[llength $intervals] == 0} {
            continue
        }
        if {[llength $result] > 0} {
            lassign [lindex $result end] - previous_xb previous
            if {$previous_xb == $xa && $previous eq $intervals} {
                lset result end 1 $xb
                continue
            }
        }
        lappend result [list $xa $xb $intervals]
    }
    return $result
}

proc kdrules::region::rects {slabs} {
    set rects {}
    foreach slab $slabs {
        lassign $slab xa xb intervals
        foreach {y1 y2} $intervals {
            lappend rects [list $xa $y1 $xb $y2]
        }
    }
    return $rects
}

proc kdrules::region::combine {sets literals} {
    rects [slabs $sets $literals]
}

proc kdrules::region::merge {rects} {
    rects [slabs [list $rects] 1]
}

proc kdrules::region::grow {rects distance} {
    lmap rect $rects {
        lassign $rect x1 y1 x2 y2
        list [expr {$x1 - $distance}] [expr {$y1 - $distance}] \
            [expr {$x2 + $distance}] [expr {$y2 + $distance}]
    }
}

proc kdrules::region::bbox {rects} {
    set box {}
    foreach rect $rects {
        if {$box eq ""} {
            set box $rect
            continue
        }
        lassign $box a b c d
        lassign $rect x1 y1 x2 y2
        set box [list [expr {min($a, $x1)}] [expr {min($b, $y1)}] \
            [expr {max($c, $x2)}] [expr {max($d, $y2)}]]
    }
    return $box
}

# Shrink then grow by a square of side 2 half. A line exactly 2 half wide
# vanishes, as in the kit's sized(-w/2).sized(w/2).
proc kdrules::region::opening {rects half} {
    if {[llength $rects] == 0} {
        return {}
    }
    set frame [grow [list [bbox $rects]] [expr {2 * $half + 1}]]
    set outside [combine [list $frame $rects] {1 0}]
    set core [combine [list $frame [grow $outside $half]] {1 0}]
    merge [grow $core $half]
}

# sorted disjoint intervals, flat {lo hi lo hi ...}
proc kdrules::region::subtract {intervals cuts} {
    set result {}
    foreach {lo hi} $intervals {
        foreach {cut_lo cut_hi} $cuts {
            if {$cut_hi <= $lo || $cut_lo >= $hi} {
                continue
            }
            if {$cut_lo > $lo} {
                lappend result $lo $cut_lo
            }
            set lo [expr {max($lo, $cut_hi)}]
            if {$lo >= $hi} {
                break
            }
        }
        if {$lo < $hi} {
            lappend result $lo $hi
        }
    }
    return $result
}

# Boundary edges as a dict of outward side (N S E W) to {coordinate lo hi}.
# N and S edges lie at y = coordinate over x in [lo, hi]; E and W at x.
proc kdrules::region::edges {slabs} {
    set edges [dict create N {} S {} E {} W {}]
    set previous_xb ""
    set previous {}
    set count [llength $slabs]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $slabs $i] xa xb intervals
        foreach {y1 y2} $intervals {
            dict lappend edges S [list $y1 $xa $xb]
            dict lappend edges N [list $y2 $xa $xb]
        }
        set left [expr {$previous_xb eq $xa ? $previous : {}}]
        if {$previous_xb ne "" && $previous_xb ne $xa} {
            foreach {y1 y2} $previous {
                dict lappend edges E [list $previous_xb $y1 $y2]
            }
        }
        foreach {y1 y2} [subtract $left $intervals] {
            dict lappend edges E [list $xa $y1 $y2]
        }
        foreach {y1 y2} [subtract $intervals $left] {
            dict lappend edges W [list $xa $y1 $y2]
        }
        set previous_xb $xb
        set previous $intervals
    }
    foreach {y1 y2} $previous {
        dict lappend edges E [list $previous_xb $y1 $y2]
    }

    # join collinear pieces across slabs
    foreach side {N S} {
        set joined {}
        foreach edge [lsort -integer -index 0 [lsort -integer -index 1 [dict get $edges $side]]] {
            lassign $edge coordinate lo hi
            if {[llength $joined] > 0} {
                lassign [lindex $joined end] last_coordinate last_lo last_hi
                if {$last_coordinate == $coordinate && $last_hi == $lo} {
                    lset joined end 2 $hi
                    continue
                }
            }
            lappend joined $edge
        }
        dict set edges $side $joined
    }
    return $edges
}

# connected pieces; rectangles that touch at a corner are connected
proc kdrules::region::components {rects} {
    set count [llength $rects]
    set parent {}
    for {set i 0} {$i < $count} {incr i} {
        lappend parent $i
    }
    set order [lsort -integer -index 0 -indices $rects]
    set active {}
    foreach i $order {
        lassign [lindex $rects $i] x1 y1 x2 y2
        set active [lmap j $active {
            if {[lindex $rects $j 2] < $x1} continue
            set j
        }]
        foreach j $active {
            lassign [lindex $rects $j] - b - d
            if {$b <= $y2 && $d >= $y1} {
                set root_i [root $parent $i]
                set root_j [root $parent $j]
                lset parent $root_i $root_j
            }
        }
        lappend active $i
    }

    set groups [dict create]
    for {set i 0} {$i < $count} {incr i} {
        dict lappend groups [root $parent $i] [lindex $rects $i]
    }
    dict values $groups
}

proc kdrules::region::root {parent i} {
    while {[lindex $parent $i] != $i} {
        set i [lindex $parent $i]
    }
    return $i
}
