# Layout of the filter amplifier from the kit's Magic device generators, written to build/lpfamp/lpfamp.gds.
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/lpfamp.tcl

# input pair: two-finger units of 20 um by 2 um, fifty a device
set pair_units 100
set pair_rows 5

# Miller capacitor units, each under the kit's largest MIM of 5625 um2
set cap_w 57.9
set cap_l 71.8

set output build/lpfamp/lpfamp.gds

source [file join [file dirname [info script]] draw.tcl]

# Columns of a mirror row from its half units. A half unit is one finger of the
# lower device and one of the upper on the same side (VSS, S3, D1 on side L, VSS,
# S4, X on side R), turned so that neighbours share their end column.
proc mirror_row {halves} {
    set middle {L S3 R S4}
    set drain {L D1 R X}
    set end VSS
    if {[lindex $halves 0] ne [lindex $halves 1]} {
        set end [dict get $drain [lindex $halves 0]]
    }
    set columns [list $end]
    foreach side $halves {
        set far [expr {$end eq "VSS" ? [dict get $drain $side] : "VSS"}]
        if {$end ne "VSS" && $end ne [dict get $drain $side]} {
            error "mirror half $side can't follow a $end column"
        }
        lappend columns [dict get $middle $side] $far
        set end $far
    }
    return [concat [lindex $columns 0] $columns [lindex $columns end]]
}

# spines with their port labels at the top
proc finish {ports} {
    global spines
    dict for {key ys} $spines {
        lassign $key net x
        lassign [spine $net $x $ys] low high
        if {[set index [lsearch $ports $net]] >= 0} {
            rect m4 [expr {$x - 0.6}] [expr {$high - 1.2}] [expr {$x + 0.6}] $high
            label $net c m4
            select area label
            port make
            select clear
            set ports [lreplace $ports $index $index]
        }
    }
    if {[llength $ports]} {error "ports $ports reach no spine"}
}

proc draw {} {
    global pair_units pair_rows cap_w cap_l output spines

    set units [expr {$pair_units / $pair_rows}]
    if {$units * $pair_rows != $pair_units || $units % 2 || ($units % 4 && $pair_rows % 2)} {
        error "$pair_units units in $pair_rows rows give no common centroid"
    }
    set pair_length [expr {(2 * $units + 2) * [pitch 2]}]
    set left [spines_at -3.0 -2.5 VSS S3 S4 D1 TAIL VDD PB INN INP]
    set right [spines_at [expr {$pair_length + 3.5}] 2.5 X OUT VSS]
    set sides [dict merge $left [dict filter $right key X]]

    # Mirror loads: every device in half units over four rows, each side's
    # centroid in the middle of the block in x and y
    set y 0.0
    foreach halves {{L R R} {R L L} {L L R} {R R L}} {
        set columns [mirror_row $halves]
        set gates [lrepeat [expr {[llength $columns] - 1}] D1]
        lset gates 0 ""
        lset gates end ""
        set box [row sg13_hv_nmos 10 10 0.0 $y $columns $gates {D1 S3 VSS S4 X} D1 "" p VSS $sides]
        set y [expr {$y + 13.0}]
    }
    set mirror_top [lindex $box 3]

    # Input pair, then the tail and output sources from PB, all in one well on VDD
    set boxes {}
    set y [expr {$mirror_top + 4.0 + 11.8}]
    for {set index 0} {$index < $pair_rows} {incr index} {
        lassign [pair_row TAIL [centroid $units [expr {$index % 2}]] D1 INN X INP] columns gates
        lappend boxes [row sg13_hv_pmos 20 2 0.0 $y $columns $gates {D1 TAIL X} INN INP n VDD $sides]
        set y [expr {$y + 23.0}]
    }
    # one tail finger pair to two output pairs, dummies at the ends
    set columns {VDD VDD}
    for {set group 0} {$group < 6} {incr group} {
        lappend columns OUT VDD TAIL VDD OUT VDD
    }
    lappend columns VDD
    set gates [lrepeat [expr {[llength $columns] - 1}] PB]
    lset gates 0 ""
    lset gates end ""
    set y [expr {$y - 23.0 + 11.5 + 5.5}]
    lappend boxes [row sg13_hv_pmos 8 2 0.0 $y $columns $gates {VDD TAIL OUT} PB "" n VDD \
        [dict merge $sides [dict filter $right key OUT]]]
    set well [well {*}$boxes]

    # output sink right of the spines, under the capacitor
    set x [expr {[dict get $right VSS] + 3.0}]
    row sg13_hv_nmos 8 1 $x 0.0 {VSS OUT VSS OUT} {X X X} {OUT VSS} X "" p VSS $right

    # VSS of both sides joined on Metal5 under the rows
    set rail -12.0
    foreach x [list [dict get $left VSS] [dict get $right VSS]] {
        stack 4 5 [expr {$x - 0.3}] [expr {$rail - 0.3}] [expr {$x + 0.3}] [expr {$rail + 0.3}]
        dict lappend spines "VSS $x" $rail
    }
    rect m5 [expr {[dict get $left VSS] - 0.6}] [expr {$rail - 1.0}] [expr {[dict get $right VSS] + 0.6}] [expr {$rail + 1.0}]

    # Nulling resistor beside the sink, X at its lower end. rppd goes out without
    # EXTBlock, so the block is a mask hint over its body and contacts.
    set x [expr {$x + 12.0}]
    set name lpfamp_rppd_w2_l30
    cellname create $name
    load $name
    sg13g2::rppd_draw [dict merge [sg13g2::rppd_defaults] {w 2 l 30 nx 1 bar 0 guard 0 doports 0}]
    units microns
    property MASKHINTS_EXTBLOCK {-1.18 -15.61 1.18 15.61}
    units internal
    load lpfamp
    set centre 7.25
    place $name $x $centre
    set pad 15.24
    set low -8.0
    rect m2 [expr {$x - 0.5}] [expr {$low - 0.4}] [expr {$x + 0.5}] [expr {$centre - $pad + 0.4}]
    rect m2 [dict get $right X] [expr {$low - 0.4}] $x [expr {$low + 0.4}]
    to_spine X [dict get $right X] [expr {$low - 0.3}] [expr {$low + 0.3}] 2

    # CZ from its upper end to the capacitor's top plate on TopMetal1
    set cz [expr {$centre + $pad + 4.0}]
    rect m2 [expr {$x - 0.5}] [expr {$centre + $pad - 0.4}] [expr {$x + 0.5}] [expr {$cz + 0.4}]
    stack 2 5 [expr {$x - 0.3}] [expr {$cz - 0.3}] [expr {$x + 0.3}] [expr {$cz + 0.3}]
    rect m5 [expr {$x - 0.8}] [expr {$cz - 0.8}] [expr {$x + 0.8}] [expr {$cz + 0.8}]
    rect via5 [expr {$x - 0.5}] [expr {$cz - 0.5}] [expr {$x + 0.5}] [expr {$cz + 0.5}]

    # Miller capacitor: four units in two by two, bottom plates (OUT) merged on
    # Metal5, top plates (CZ) joined on TopMetal1
    set name lpfamp_cmim
    cellname create $name
    load $name
    sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] [list w $cap_w l $cap_l doports 0]]
    load lpfamp
    set plate_w [expr {$cap_w + 1.2}]
    set plate_l [expr {$cap_l + 1.2}]
    set x0 [expr {[dict get $right VSS] + 2.0}]
    set y0 [expr {$cz + 4.0}]
    foreach column {0 1} {
        foreach level {0 1} {
            place $name [expr {$x0 + $column * ($plate_w + 0.6) + $plate_w / 2.0}] \
                [expr {$y0 + $level * ($plate_l + 0.6) + $plate_l / 2.0}]
        }
    }
    set x1 [expr {$x0 + 2 * $plate_w + 0.6}]
    set y1 [expr {$y0 + 2 * $plate_l + 0.6}]
    rect m5 $x0 $y0 $x1 $y1
    set middle_x [expr {($x0 + $x1) / 2.0}]
    set middle_y [expr {($y0 + $y1) / 2.0}]
    rect m6 [expr {$middle_x - 2.0}] [expr {$y0 + 1.0}] [expr {$middle_x + 2.0}] [expr {$y1 - 1.0}]
    rect m6 [expr {$x0 + 1.0}] [expr {$middle_y - 2.0}] [expr {$x1 - 1.0}] [expr {$middle_y + 2.0}]
    set lower_x [expr {$x0 + $plate_w / 2.0}]
    rect m6 [expr {min($x, $lower_x) - 1.0}] [expr {$cz - 1.0}] [expr {max($x, $lower_x) + 1.0}] [expr {$cz + 1.0}]
    rect m6 [expr {$lower_x - 1.0}] [expr {$cz - 1.0}] [expr {$lower_x + 1.0}] [expr {$y0 + 2.0}]

    # OUT from the bottom plate to its spine
    set out [dict get $right OUT]
    set y $middle_y
    stack 4 5 [expr {$out - 0.3}] [expr {$y - 0.3}] [expr {$out + 0.3}] [expr {$y + 0.3}]
    dict lappend spines "OUT $out" $y
    rect m5 [expr {$out - 0.6}] [expr {$y - 1.0}] [expr {$x0 + 1.0}] [expr {$y + 1.0}]

    # NB is unused inside, so a labelled stub keeps it among the extracted ports
    set x [expr {[dict get $left INP] - 2.5}]
    set y [expr {[lindex $well 3] - 1.2}]
    rect m4 [expr {$x - 0.6}] [expr {$y - 1.2}] [expr {$x + 0.6}] $y
    label NB c m4
    select area label
    port make
    select clear

    finish {VDD VSS INP INN OUT PB}

    file mkdir [file dirname $output]
    gds write $output
}

drc off
cellname create lpfamp
load lpfamp
if {[catch draw message]} {
    puts stderr "layout/lpfamp.tcl: $message"
    exit 1
}
quit -noprompt
