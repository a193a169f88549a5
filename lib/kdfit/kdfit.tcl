# kdfit: model parameters of the kindemod channel from its block benches

package require Tcl 8.6
package require kdmeas
package provide kdfit 1.0

namespace eval kdfit {
    namespace export is_number write_deck read_values odd_cubic multiplier amplifier gain_error_pct largest
}

# a finite number, where ngspice can also print nan or inf
proc kdfit::is_number {value} {
    expr {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]}
}

# Writes a deck: the source deck's title line, the head lines, then the rest of
# the source with each key of subs replaced; a key the source lacks, or an
# @NAME@ placeholder left unreplaced, is an error
proc kdfit::write_deck {source target head {subs {}}} {
    set lines [split [kdmeas::read_text $source deck] \n]
    set body [join [lrange $lines 1 end] \n]
    foreach {key value} $subs {
        if {[string first $key $body] < 0} {
            error "kdfit: no '$key' in $source"
        }
    }
    set body [string map $subs $body]
    if {[regexp {@[A-Z_]+@} $body left]} {
        error "kdfit: $left of $source was not given"
    }
    set channel [open $target w]
    puts $channel [join [concat [lrange $lines 0 0] $head [list $body]] \n]
    close $channel
}

# "name = value" lines of a simulator log; every name asked for must be there
proc kdfit::read_values {path names} {
    set text [kdmeas::read_text $path log]

    set found {}
    foreach line [split $text \n] {
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            continue
        }
        if {[dict exists $found $name] && [dict get $found $name] ne $value} {
            error "kdfit: $path prints $name twice, as [dict get $found $name] and $value"
        }
        dict set found $name $value
    }
    set result {}
    foreach name $names {
        if {![dict exists $found $name]} {
            error "kdfit: $path has no value of $name"
        }
        set value [dict get $found $name]
        if {![is_number $value]} {
            error "kdfit: $name in $path is '$value', not a number"
        }
        dict set result $name $value
    }
    return $result
}

# least squares on 1, x and x^3: dict p0 p1 p3
proc kdfit::odd_cubic {xs ys} {
    if {[llength $xs] < 3 || [llength $xs] != [llength $ys]} {
        error "kdfit: a cubic fit needs three or more points in equal lists"
    }
    foreach value [concat $xs $ys] {
        if {![is_number $value]} {
            error "kdfit: '$value' is not a number"
        }
    }

    # normal equations
    set s {0.0 0.0 0.0 0.0 0.0 0.0 0.0}
    set t {0.0 0.0 0.0 0.0}
    foreach x $xs y $ys {
        for {set k 0} {$k <= 6} {incr k} {
            lset s $k [expr {[lindex $s $k] + $x ** $k}]
        }
        for {set k 0} {$k <= 3} {incr k} {
            lset t $k [expr {[lindex $t $k] + $y * $x ** $k}]
        }
    }
    set powers {0 1 3}
    set rows {}
    foreach i $powers {
        set row {}
        foreach j $powers {
            lappend row [lindex $s [expr {$i + $j}]]
        }
        lappend row [lindex $t $i]
        lappend rows $row
    }

    lassign [Solve3 $rows] p0 p1 p3
    return [dict create p0 $p0 p1 $p1 p3 $p3]
}

# Gaussian elimination with partial pivoting on a 3 x 4 augmented matrix
proc kdfit::Solve3 {rows} {
    # a pivot this small against its column is a singular set of points
    set scale {}
    for {set col 0} {$col < 3} {incr col} {
        set largest 0.0
        foreach row $rows {
            set largest [expr {max($largest, abs([lindex $row $col]))}]
        }
        lappend scale $largest
    }

    for {set col 0} {$col < 3} {incr col} {
        set pivot $col
        for {set r [expr {$col + 1}]} {$r < 3} {incr r} {
            if {abs([lindex $rows $r $col]) > abs([lindex $rows $pivot $col])} {
                set pivot $r
            }
        }
        if {abs([lindex $rows $pivot $col]) <= 1e-9 * [lindex $scale $col]} {
            error "kdfit: the points do not fix a cubic"
        }
        set swap [lindex $rows $col]
        lset rows $col [lindex $rows $pivot]
        lset rows $pivot $swap
        for {set r 0} {$r < 3} {incr r} {
            if {$r == $col} continue
            set factor [expr {[lindex $rows $r $col] / [lindex $rows $col $col]}]
            for {set c $col} {$c < 4} {incr c} {
                lset rows $r $c [expr {[lindex $rows $r $c] - $factor * [lindex $rows $col $c]}]
            }
        }
    }
    set result {}
    for {set r 0} {$r < 3} {incr r} {
        lappend result [expr {[lindex $rows $r 3] / [lindex $rows $r $r]}]
    }
    return $result
}

# Multiplier of Qin and Geiger's equation (9), out = km x y + k3 x^3 y + voff,
# from the cycle means of its output with x = a sin(wt) and y = b sin(wt):
# mean = km a b / 2 + 3 k3 a^3 b / 8 + voff
proc kdfit::multiplier {amplitudes means carrier} {
    if {![is_number $carrier] || $carrier <= 0} {
        error "kdfit: carrier amplitude '$carrier' is not a positive number"
    }
    set fit [odd_cubic $amplitudes $means]
    return [dict create \
        km [expr {2.0 * [dict get $fit p1] / $carrier}] \
        k3 [expr {8.0 * [dict get $fit p3] / (3.0 * $carrier)}] \
        voff [dict get $fit p0]]
}

# One-pole amplifier, A = a0 / (1 + j f / fp), from its gain a0 at low
# frequency and its complex gain at freq: dict a0 gbw
proc kdfit::amplifier {a0 re im freq} {
    foreach value [list $a0 $re $im $freq] {
        if {![is_number $value]} {
            error "kdfit: '$value' is not a number"
        }
    }
    if {$a0 <= 0 || $freq <= 0} {
        error "kdfit: open-loop gain and frequency must be positive"
    }
    set squared [expr {$re * $re + $im * $im}]
    if {$squared == 0} {
        error "kdfit: no gain at $freq Hz"
    }

    # a0 / A - 1 = j f / fp
    set lag [expr {-$a0 * $im / $squared}]
    if {$lag <= 0} {
        error "kdfit: the gain at $freq Hz does not lag"
    }
    return [dict create a0 $a0 gbw [expr {$a0 * $freq / $lag}]]
}

# model against transistors, percent
proc kdfit::gain_error_pct {model transistors} {
    if {![is_number $model] || ![is_number $transistors]} {
        error "kdfit: gains '$model' and '$transistors' must be numbers"
    }
    if {$transistors == 0} {
        error "kdfit: the transistors give no gain"
    }
    return [expr {100.0 * ($model / $transistors - 1.0)}]
}

# the value of largest size, with its sign
proc kdfit::largest {values} {
    if {![llength $values]} {
        error "kdfit: nothing to choose from"
    }
    set result [lindex $values 0]
    foreach value $values {
        if {![is_number $value]} {
            error "kdfit: '$value' is not a number"
        }
        if {abs($value) > abs($result)} {
            set result $value
        }
    }
    return $result
}
