# Small GDSII stream writer for test layouts (coordinates in um, 1 nm grid)

namespace eval kdrules::gds {}

proc kdrules::gds::record {type datatype {body ""}} {
    return [binary format Scc [expr {4 + [string length $body]}] $type $datatype]$body
}

proc kdrules::gds::encode_real8 {value} {
    if {$value == 0} {
        return [binary format W 0]
    }
    set sign [expr {$value < 0 ? 1 : 0}]
    set value [expr {abs($value)}]
    set exponent 64
    while {$value >= 1.0} {
        set value [expr {$value / 16.0}]
        incr exponent
    }
    while {$value < 0.0625} {
        set value [expr {$value * 16.0}]
        incr exponent -1
    }
    set mantissa [expr {wide(round($value * (1 << 56)))}]
    binary format W [expr {($sign << 63) | ($exponent << 56) | $mantissa}]
}

proc kdrules::gds::string_record {type text} {
    if {[string length $text] % 2} {
        append text \0
    }
    record $type 6 $text
}

proc kdrules::gds::nm {values} {
    lmap value $values {expr {round($value * 1000.0)}}
}

# One element of a test cell:
#   box LAYER/DATATYPE X1 Y1 X2 Y2
#   boundary LAYER/DATATYPE {X Y X Y ...}
#   path LAYER/DATATYPE WIDTH PATHTYPE {X Y ...}
#   sref CELL X Y ?-angle A? ?-mirror 1? ?-magnification M?
#   aref CELL COLUMNS ROWS X Y PITCHX PITCHY ?options?
proc kdrules::gds::element {item} {
    set kind [lindex $item 0]
    if {$kind in {box boundary path}} {
        lassign [split [lindex $item 1] /] layer datatype
        set head [record 13 2 [binary format S $layer]][record 14 2 [binary format S $datatype]]
    }
    switch -- $kind {
        box {
            lassign [nm [lrange $item 2 5]] x1 y1 x2 y2
            set points [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1]
            return [record 8 0]$head[record 16 3 [binary format I* $points]][record 17 0]
        }
        boundary {
            set points [nm [lindex $item 2]]
            lappend points {*}[lrange $points 0 1]
            return [record 8 0]$head[record 16 3 [binary format I* $points]][record 17 0]
        }
        path {
            lassign [lrange $item 2 4] width pathtype points
            set body [record 9 0]$head[record 33 2 [binary format S $pathtype]]
            append body [record 15 3 [binary format I [nm $width]]]
            return $body[record 16 3 [binary format I* [nm $points]]][record 17 0]
        }
        sref - aref {
            if {$kind eq "sref"} {
                lassign $item - cell x y
                set options [lrange $item 4 end]
                set points [nm [list $x $y]]
            } else {
                lassign $item - cell columns rows x y pitchx pitchy
                set options [lrange $item 8 end]
                set points [nm [list $x $y [expr {$x + $columns * $pitchx}] $y $x [expr {$y + $rows * $pitchy}]]]
            }
            set options [dict merge {-angle 0 -mirror 0 -magnification 1} $options]
            set body [expr {$kind eq "sref" ? [record 10 0] : [record 11 0]}]
            append body [string_record 18 $cell]
            append body [record 26 1 [binary format S [expr {[dict get $options -mirror] ? 0x8000 : 0}]]]
            append body [record 27 5 [encode_real8 [dict get $options -magnification]]]
            append body [record 28 5 [encode_real8 [dict get $options -angle]]]
            if {$kind eq "aref"} {
                append body [record 19 2 [binary format SS $columns $rows]]
            }
            return $body[record 16 3 [binary format I* $points]][record 17 0]
        }
    }
    error "gds writer: unknown element $kind"
}

# cells: a dict of cell name to its list of elements
proc kdrules::gds::write {path cells} {
    set data [record 0 2 [binary format S 600]]
    append data [record 1 2 [binary format S12 {0 0 0 0 0 0 0 0 0 0 0 0}]]
    append data [string_record 2 kindemod_test]
    append data [record 3 5 [encode_real8 1e-3][encode_real8 1e-9]]
    dict for {name elements} $cells {
        append data [record 5 2 [binary format S12 {0 0 0 0 0 0 0 0 0 0 0 0}]]
        append data [string_record 6 $name]
        foreach item $elements {
            append data [element $item]
        }
        append data [record 7 0]
    }
    append data [record 4 0]
    set channel [open $path wb]
    puts -nonewline $channel $data
    close $channel
    return $path
}
