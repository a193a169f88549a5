# Adds the quad wells' capacitance to the substrate to an extracted core netlist.
# usage: tclsh layout/well_caps.tcl EXTRACTED.spice WELLS.txt OUT.spice
#
# Magic's extraction of this kit gives no n-well-to-substrate capacitance, so each
# line "net area_um2 perimeter_um" of WELLS.txt (written by layout/core.tcl) becomes a
# capacitor from that net to VSS. The kit models one NWell-to-substrate junction, the
# isolation box's outer one, and its zero-bias coefficients are taken: 70.13 aF/um2 and
# 471.3 aF/um. At the wells' 2 V or more of reverse bias the junction holds about half
# of that, so the estimate is pessimistic.

set area_cap 70.13e-18
set perimeter_cap 471.3e-18

lassign $argv source wells target
if {$target eq ""} {
    puts stderr "usage: tclsh layout/well_caps.tcl EXTRACTED.spice WELLS.txt OUT.spice"
    exit 2
}

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [split [string trimright $text \n] \n]
}

set lines [slurp $source]
set header [lindex $lines 1]
if {![string match ".subckt *" $header] || [lindex $lines end] ne ".ends [lindex $header 1]"} {
    error "well_caps: $source is not one extracted subcircuit"
}

# every net named in the netlist
set nets [dict create]
foreach line $lines {
    if {[string index $line 0] eq "*"} continue
    foreach word [lrange $line 1 end] {
        if {![string match *=* $word]} {dict set nets $word 1}
    }
}

set added {}
foreach line [slurp $wells] {
    if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
    if {[llength $line] != 3} {error "well_caps: '$line' is not 'net area perimeter'"}
    lassign $line net area perimeter
    if {![string is double -strict $area] || ![string is double -strict $perimeter] || $area <= 0 || $perimeter <= 0} {
        error "well_caps: '$line' has no positive area and perimeter"
    }
    if {![dict exists $nets $net]} {error "well_caps: net $net is not in $source"}
    set farads [expr {$area_cap * $area + $perimeter_cap * $perimeter}]
    lappend added [format "Cwell_%s %s VSS %.4g" $net $net $farads]
}
if {![llength $added]} {error "well_caps: $wells names no well"}

set channel [open $target w]
puts $channel [join [lrange $lines 0 end-1] \n]
puts $channel "* quad wells to the substrate, estimated by layout/well_caps.tcl"
puts $channel [join $added \n]
puts $channel [lindex $lines end]
close $channel
puts "well_caps: [join $added {, }]"
