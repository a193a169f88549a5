# coreop post: tail split, headroom and steering at the carrier peaks
lappend auto_path [file join [pwd] lib]
package require kdmeas

set balance [kdmeas::read_table [file join $env(SIGNOFF_DIR) coreop_balance]]
set peaks [kdmeas::read_table [file join $env(SIGNOFF_DIR) coreop_peaks]]
proc value {name} { lindex [kdmeas::column $::balance $name] 0 }
proc column {name} { kdmeas::column $::peaks $name }

# the conducting tail device of each state
set splits {}
set vsds {}
set margins {}
foreach i1 [column tail_i1] i2 [column tail_i2] vsd1 [column tail_vsd1] vsd2 [column tail_vsd2] \
        vdss1 [column tail_vdss1] vdss2 [column tail_vdss2] {
    if {$i1 + $i2 <= 0} {
        error "coreop: no tail current in a peak state"
    }
    if {$i1 > $i2} {
        lappend splits [expr {$i1 / ($i1 + $i2)}]
        lappend vsds $vsd1
        lappend margins [expr {$vsd1 - $vdss1}]
    } else {
        lappend splits [expr {$i2 / ($i1 + $i2)}]
        lappend vsds $vsd2
        lappend margins [expr {$vsd2 - $vdss2}]
    }
}

set vov_tail [value vov_tail]
set tail_vsd [kdmeas::least $vsds]
set carrier [kdmeas::worst [column carrier]]
set quad {}
foreach name {quad1 quad2 quad3 quad4} {
    lappend quad [kdmeas::least [column $name]]
}

puts [format "tail_split_peak = %.4f" [kdmeas::worst $splits]]
puts [format "tail_sat_margin_v = %.4f" [kdmeas::least $margins]]
puts [format "tail_vsd_peak_v = %.4f" $tail_vsd]
puts [format "tail_vsd_over_vovt = %.4f" [expr {$tail_vsd / $vov_tail}]]
puts [format "vy_peak_v = %.4f" $carrier]
puts [format "vy_over_2vovt = %.4f" [expr {$carrier / (2 * $vov_tail)}]]
puts [format "quad_sat_margin_v = %.4f" [kdmeas::least $quad]]
puts [format "ytriode_vov_min_v = %.4f" [kdmeas::least [concat [column triode1] [column triode2]]]]
puts [format "tail_source_vsd_v = %.4f" [kdmeas::least [column source_vsd]]]
puts [format "vov_tail_v = %.4f" $vov_tail]
puts [format "vov_quad_v = %.4f" [value vov_quad]]
puts [format "xcm_v = %.4f" [value xcm]]
puts [format "ycm_v = %.4f" [value ycm]]
puts [format "itail_ua = %.3f" [value itail_ua]]
puts [format "idd_core_ma = %.4f" [value idd_ma]]
