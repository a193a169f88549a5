# Writes netlist/lpfnet.spice, one line for each resistor segment and capacitor unit
# as layout/lpfnet.tcl draws them, so that each carries its own mismatch draw.
# usage: tclsh netlist/lpfnet.tcl > netlist/lpfnet.spice

proc chain {name from to segments width length} {
    set node $from
    for {set segment 1} {$segment <= $segments} {incr segment} {
        set next [expr {$segment == $segments ? $to : "${name}_$segment"}]
        puts "X${name}_$segment $node $next VSS rhigh w=${width}u l=${length}u b=0"
        set node $next
    }
}

proc feedback_arm {side first last} {
    set node $first
    for {set piece 1} {$piece <= 4} {incr piece} {
        set next [expr {$piece == 4 ? $last : "F$side$piece"}]
        chain RF$side$piece $node $next 9 2 150
        set node $next
    }
}

proc units {name plus minus count size} {
    for {set unit 1} {$unit <= $count} {incr unit} {
        puts "X${name}_$unit $plus $minus cap_cmim w=${size}u l=${size}u"
    }
}

puts "* lpfnet, written by netlist/lpfnet.tcl"
puts ".subckt lpfnet VDD VSS GP GN SP SN OUT REF"
puts "
* Input arms of 250 kohm (4u by 690u, as six segments of 115u). Their thermal
* noise, referred back through the core, set the channel's noise at 125 C with
* 1 Mohm arms, so they are a quarter of that, with larger capacitors. The
* 11 kohm core loads lose 4%."
chain RINP GP SP 6 4 115
chain RINN GN SN 6 4 115

puts "
* feedback arms, 4 Mohm as four 1 Mohm pieces of nine 2u by 150u segments"
feedback_arm P SP REF
feedback_arm N SN OUT

puts "
* Filter capacitors, 52 pF and 34500 um2 a side as 40 units, tau 0.2 ms with
* 4 Mohm. The RANGE switch down needs 5.7 tau to reach 1% of the lower reading,
* so tau stays under 0.35 ms at ss_cold, where rhigh and cap_cmim are highest.
* bottom plates on the driven side, away from the summing nodes"
units CFP SP REF 40 29.36
units CFN SN OUT 40 29.36

puts "
* REF divider at 20 uA, stiff against the positive arm's pull towards GP,
* each side two 2u by 58u segments"
chain RDH VDD REF 2 2 58
chain RDL REF VSS 2 2 58

puts "
* REF decoupling, 10 pF as eight units"
units CREF REF VSS 8 28.95
puts ".ends lpfnet"
