# stab post: phase margins of the four loops, A0 and GBW of the amplifier
lappend auto_path [file join [pwd] lib]
package require kdmeas

proc loop_file {name} {
    kdmeas::read_loop [file join $::env(SIGNOFF_DIR) $name]
}

foreach range {1 0 x} {
    set dm($range) [lindex [kdmeas::phase_margin {*}[loop_file stab_dm_$range]] 1]
    set cm($range) [lindex [kdmeas::phase_margin {*}[loop_file stab_cm_$range]] 1]
    lassign [loop_file stab_amp_$range] freqs mags phases
    set a0($range) [expr {20 * log10([lindex $mags 0])}]
    set gbw($range) [expr {1e-6 * [lindex [kdmeas::phase_margin $freqs $mags $phases] 0]}]
}
lassign [kdmeas::phase_margin {*}[loop_file stab_lpf]] lpf_crossing lpf

puts [format "pm_hi_deg = %.2f" $dm(1)]
puts [format "pm_lo_deg = %.2f" $dm(0)]
puts [format "pm_x_deg = %.2f" $dm(x)]
puts [format "pm_cm_deg = %.2f" [kdmeas::least [list $cm(1) $cm(0) $cm(x)]]]
puts [format "pm_lpf_deg = %.2f" $lpf]
puts [format "a0_db = %.2f" [kdmeas::least [list $a0(1) $a0(0) $a0(x)]]]
puts [format "gbw_mhz = %.2f" [kdmeas::least [list $gbw(1) $gbw(0)]]]
puts [format "gbw_x_mhz = %.2f" $gbw(x)]

# Range x's in-phase loss rests on the gain-frequency product at the carrier,
# which lies below the unity crossing, past the second pole.
lassign [loop_file stab_amp_x] freqs mags
set below [lsearch -sorted -real -bisect $freqs 50e3]
lassign [lrange $freqs $below $below+1] f1 f2
lassign [lrange $mags $below $below+1] m1 m2
set slope [expr {log($m2 / $m1) / log($f2 / $f1)}]
set carrier [expr {$m1 * (50e3 / $f1) ** $slope}]
puts [format "gbw_x_50k_mhz = %.2f" [expr {1e-6 * 50e3 * $carrier}]]
# near the filter amplifier's GBW: the feedback factor is near 1 above the pole
puts [format "lpf_crossing_mhz = %.4g" [expr {1e-6 * $lpf_crossing}]]

# DC servo loop, range x
lassign [kdmeas::phase_margin {*}[loop_file stab_servo_x]] servo_crossing servo
puts [format "pm_servo_deg = %.2f" $servo]
puts [format "servo_crossing_hz = %.4g" $servo_crossing]
