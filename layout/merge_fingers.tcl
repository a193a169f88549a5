# Merges parallel MOS fingers of an extracted netlist into one device each.
# usage: tclsh layout/merge_fingers.tcl EXTRACTED.spice MERGED.spice
#
# Fingers in parallel share gate, bulk, model and length, and their drain and
# source nets in either order. The merged device carries the summed width,
# junction areas and perimeters and ng of the finger count, so it simulates as
# its fingers do with a tenth of the devices. Every other line is copied.

lassign $argv source target
if {$target eq ""} {
    puts stderr "usage: tclsh layout/merge_fingers.tcl EXTRACTED.spice MERGED.spice"
    exit 2
}

proc si {text} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {[regexp {^([-+0-9.eE]+)([fpnum]?)$} $text - number suffix] && [string is double -strict $number]} {
        return [expr {$number * ($suffix eq "" ? 1.0 : [dict get $scale $suffix])}]
    }
    error "merge_fingers: '$text' is not a number"
}

set channel [open $source r]
set lines [split [string trimright [read $channel] \n] \n]
close $channel
if {![llength $lines] || ![string match ".subckt *" [lindex $lines 1]] || [lindex $lines end] ni [list ".ends [lindex [lindex $lines 1] 1]"]} {
    error "merge_fingers: $source is not one extracted subcircuit"
}

set kept {}
set groups [dict create]
set order {}
foreach line $lines {
    set words [regexp -all -inline {\S+} $line]
    if {![regexp {^[Xx]} $line] || ![string match sg13_*mos [lindex $words 5]]} {
        lappend kept $line
        continue
    }
    lassign $words name drain gate source bulk model
    set values [dict create ng 1]
    foreach pair [lrange $words 6 end] {
        if {![regexp {^(\w+)=(\S+)$} $pair - key value]} {
            error "merge_fingers: '$pair' in $name is not key=value"
        }
        dict set values $key $value
    }
    foreach key {w l ad as pd ps} {
        if {![dict exists $values $key]} {
            error "merge_fingers: $name has no $key"
        }
    }

    # the drain of a group is the first finger's
    set ends [lsort [list $drain $source]]
    set key [list $model [dict get $values l] $gate $bulk {*}$ends]
    if {![dict exists $groups $key]} {
        lappend order $key
        dict set groups $key [dict create drain $drain source $source w 0.0 ad 0.0 as 0.0 pd 0.0 ps 0.0 ng 0]
    }
    set group [dict get $groups $key]
    set swapped [expr {$drain ne [dict get $group drain]}]
    dict set group w [expr {[dict get $group w] + [si [dict get $values w]]}]
    dict set group ng [expr {[dict get $group ng] + int([si [dict get $values ng]])}]
    foreach {own other} {ad as pd ps} {
        set to_own [expr {$swapped ? $other : $own}]
        set to_other [expr {$swapped ? $own : $other}]
        dict set group $to_own [expr {[dict get $group $to_own] + [si [dict get $values $own]]}]
        dict set group $to_other [expr {[dict get $group $to_other] + [si [dict get $values $other]]}]
    }
    dict set groups $key $group
}

set out [open $target w]
puts $out "[lindex $kept 0], parallel fingers merged by layout/merge_fingers.tcl"
puts $out [lindex $kept 1]
set index 0
foreach key $order {
    set group [dict get $groups $key]
    lassign $key model length gate bulk
    puts $out [format "XM%d %s %s %s %s %s ad=%.6g pd=%.6g as=%.6g ps=%.6g w=%.6g l=%s ng=%d pre_layout=0" \
        $index [dict get $group drain] $gate [dict get $group source] $bulk $model \
        [dict get $group ad] [dict get $group pd] [dict get $group as] [dict get $group ps] \
        [dict get $group w] $length [dict get $group ng]]
    incr index
}
foreach line [lrange $kept 2 end] {
    puts $out $line
}
close $out
puts "merge_fingers: [expr {[llength $lines] - [llength $kept]}] fingers into $index devices"
