# Both rule checks on one cell, as report lines

namespace eval kdrules {
    variable lu_b_limit 20.0
}

proc kdrules::um {value dbu} {
    format %.3f [expr {$value * $dbu}]
}

proc kdrules::place {box dbu} {
    lassign $box x1 y1 x2 y2
    return "([um $x1 $dbu], [um $y1 $dbu]) to ([um $x2 $dbu], [um $y2 $dbu])"
}

# Returns {lines violations}. Unreadable input is an error.
proc kdrules::measure {path cell} {
    variable latchup_layers
    variable lu_b_limit
    set layout [gds::read $path $cell [concat [dict values $latchup_layers] [wide_layers]]]
    set dbu [dict get $layout dbu]
    set layers [dict get $layout layers]
    set lines [list "rules: cell [dict get $layout cell] of $path, database unit $dbu um"]

    set limit [grid $lu_b_limit $dbu "the LU.b limit"]
    set latchup [lu_b $layers $limit 1.0]
    lassign [dict get $latchup counts] areas ties
    lappend lines "rules: $areas N+ areas in PWell, $ties substrate ties"
    foreach item [dict get $latchup violations] {
        lassign $item box worst point
        if {$worst == Inf} {
            lappend lines "LU.b N+ area [place $box $dbu] um: no substrate tie in the cell"
        } else {
            lassign $point x y
            lappend lines "LU.b N+ area [place $box $dbu] um: ([um $x $dbu], [um $y $dbu]) is [um $worst $dbu] um from the nearest tie"
        }
    }
    set count [llength [dict get $latchup violations]]
    set worst [dict get $latchup worst]
    lappend lines "lu_b_violations = $count"
    if {$worst eq ""} {
        lappend lines "lu_b_worst_um = none" "rules: no N+ Activ in PWell in this cell"
    } elseif {$worst == Inf} {
        lappend lines "lu_b_worst_um = inf"
    } else {
        lassign [dict get $latchup point] x y
        lappend lines "lu_b_worst_um = [um $worst $dbu]" "rules: LU.b worst at ([um $x $dbu], [um $y $dbu]) um"
    }

    set wide [wide_metal $layers $dbu]
    foreach item $wide {
        lassign $item rule layer gap distance run
        lappend lines "$rule $layer: space [um $distance $dbu] um over a [um $run $dbu] um run, gap [place $gap $dbu] um"
    }
    lappend lines "wide_metal_violations = [llength $wide]"
    incr count [llength $wide]
    list $lines $count
}
