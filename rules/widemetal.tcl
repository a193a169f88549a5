# Wide-metal spacing: M1.e, M1.f, Mn.e, Mn.f on Metal2 to Metal5, TM2.bR

namespace eval kdrules {
    # rule, layer name, layer, wider than, space, run above (um), layer left out of the wide part
    variable wide_rules {
        {M1.e Metal1 8/0 0.3 0.22 1.0 {}}
        {M1.f Metal1 8/0 10.0 0.6 10.0 {}}
        {M2.e Metal2 10/0 0.39 0.24 1.0 {}}
        {M2.f Metal2 10/0 10.0 0.6 10.0 {}}
        {M3.e Metal3 30/0 0.39 0.24 1.0 {}}
        {M3.f Metal3 30/0 10.0 0.6 10.0 {}}
        {M4.e Metal4 50/0 0.39 0.24 1.0 {}}
        {M4.f Metal4 50/0 10.0 0.6 10.0 {}}
        {M5.e Metal5 67/0 0.39 0.24 1.0 {}}
        {M5.f Metal5 67/0 10.0 0.6 10.0 {}}
        {TM2.bR TopMetal2 134/0 5.0 5.0 50.0 27/0}
    }
    variable opposite {N S S N E W W E}
}

proc kdrules::wide_layers {} {
    variable wide_rules
    set keys {}
    foreach rule $wide_rules {
        lappend keys [lindex $rule 2]
        if {[lindex $rule 6] ne ""} {
            lappend keys [lindex $rule 6]
        }
    }
    lsort -unique $keys
}

# rule values in database units, which must fall on the grid
proc kdrules::grid {value dbu what} {
    set units [expr {$value / $dbu}]
    if {abs($units - round($units)) > 1e-6} {
        error "rules: $what of $value um is off the $dbu um grid"
    }
    expr {int(round($units))}
}

# edges of one side as a dict of coordinate to sorted {lo hi ...}
proc kdrules::edge_table {edges} {
    set table [dict create]
    foreach edge [lsort -integer -index 1 $edges] {
        lassign $edge coordinate lo hi
        dict lappend table $coordinate $lo $hi
    }
    return $table
}

# Edge pairs between an edge of the wide part and a facing metal edge closer
# than space whose parallel run is longer than run, as {gap distance run}
# with the gap {x1 y1 x2 y2}. As in the kit's deck, the whole edge of the
# wide part counts, also where narrower metal continues beyond it, and metal
# standing in the gap does not shield the pair.
proc kdrules::facing {sides metal_edges space run} {
    variable opposite
    set found {}
    foreach side {N S E W} {
        set facing_table [edge_table [dict get $metal_edges [dict get $opposite $side]]]
        set coordinates [lsort -integer [dict keys $facing_table]]
        set count [llength $coordinates]
        set sign [expr {$side in {N E} ? 1 : -1}]
        foreach edge [dict get $sides $side] {
            lassign $edge here lo hi
            set low [expr {$sign > 0 ? $here : $here - $space}]
            for {set i [expr {[lsearch -sorted -integer -bisect $coordinates $low] + 1}]} {$i < $count} {incr i} {
                set there [lindex $coordinates $i]
                set distance [expr {$sign * ($there - $here)}]
                if {$sign > 0 && $distance >= $space || $sign < 0 && $distance <= 0} {
                    break
                }
                if {$distance <= 0 || $distance >= $space} {
                    continue
                }
                foreach {a b} [dict get $facing_table $there] {
                    set from [expr {max($a, $lo)}]
                    set to [expr {min($b, $hi)}]
                    if {$to - $from <= $run} {
                        continue
                    }
                    set near [expr {min($here, $there)}]
                    set far [expr {max($here, $there)}]
                    if {$side in {N S}} {
                        set gap [list $from $near $to $far]
                    } else {
                        set gap [list $near $from $far $to]
                    }
                    lappend found [list $gap $distance [expr {$to - $from}]]
                }
            }
        }
    }
    return $found
}

# Returns a list of violations {rule layer gap distance run}, lengths in
# database units, each gap once for each rule.
proc kdrules::wide_metal {layers dbu} {
    variable wide_rules
    set violations {}
    set seen [dict create]
    set prepared [dict create]
    foreach rule $wide_rules {
        lassign $rule name layer_name key width space run exclude
        set metal [expr {[dict exists $layers $key] ? [dict get $layers $key] : {}}]
        if {[llength $metal] == 0} {
            continue
        }
        set half [grid [expr {$width / 2.0}] $dbu "half the width of $name"]
        set space [grid $space $dbu "the space of $name"]
        set run [grid $run $dbu "the run of $name"]

        if {![dict exists $prepared $key]} {
            set slabs [region::slabs [list $metal] 1]
            dict set prepared $key [list [region::edges $slabs] [region::rects $slabs]]
        }
        lassign [dict get $prepared $key] metal_edges merged

        set base $merged
        if {$exclude ne "" && [dict exists $layers $exclude]} {
            set base [region::combine [list $merged [dict get $layers $exclude]] {1 0}]
        }
        set wide [region::opening $base $half]
        if {[llength $wide] == 0} {
            continue
        }
        set sides [region::edges [region::slabs [list $wide] 1]]
        foreach item [facing $sides $metal_edges $space $run] {
            lassign $item gap distance length
            if {[dict exists $seen $name,$gap]} {
                continue
            }
            dict set seen $name,$gap 1
            lappend violations [list $name $layer_name $gap $distance $length]
        }
    }
    return $violations
}
