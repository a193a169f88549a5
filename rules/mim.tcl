#!/usr/bin/env tclsh
# usage: tclsh rules/mim.tcl NETLIST...  (exit 1 on a violation, 2 on unreadable input)
#
# MIM.g of the kit's rules allows at most 5625 um2 for one MIM device. The kit's deck
# that the sign-off DRC runs leaves it out, so every cap_cmim instance of the
# netlists is measured here, drawn or not yet drawn.

set limit 5625.0

proc microns {text} {
    if {[regexp {^([0-9.]+(?:[eE][-+]?[0-9]+)?)(u?)$} $text - number unit] && [string is double -strict $number]} {
        return [expr {$unit eq "u" ? $number : $number * 1e6}]
    }
    error "'$text' is not a length"
}

if {![llength $argv]} {
    puts stderr "usage: tclsh rules/mim.tcl NETLIST..."
    exit 2
}
set count 0
set over 0
set largest 0.0
foreach path $argv {
    if {[catch {open $path r} channel]} {
        puts stderr "mim: $channel"
        exit 2
    }
    set number 0
    foreach line [split [read $channel] \n] {
        incr number
        set line [lindex [split [string map {" \$ " \x01} $line] \x01] 0]
        if {[string index [string trimleft $line] 0] eq "*"} continue
        if {[lsearch -exact [split $line] cap_cmim] < 1} continue
        if {![regexp {\mw=(\S+)} $line - width] || ![regexp {\ml=(\S+)} $line - length]
                || [catch {expr {[microns $width] * [microns $length]}} area]} {
            puts stderr "mim: $path:$number: no w and l read in '$line'"
            exit 2
        }
        incr count
        set largest [expr {max($largest, $area)}]
        if {$area > $limit} {
            incr over
            puts [format "MIM.g: %s:%d %s at %.0f um2" $path $number [lindex $line 0] $area]
        }
    }
    close $channel
}
if {!$count} {
    puts stderr "mim: no cap_cmim in [join $argv]"
    exit 2
}
puts "mim_devices = $count"
puts [format "mim_largest_um2 = %.0f" $largest]
puts "mim_violations = $over"
exit [expr {$over > 0}]
