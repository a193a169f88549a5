# stab post: phase margins of the four loops, A0 and GBW of the amplifier
lappend auto_path [file join [pwd] lib]
package require kdmeas

proc loop_file {name} {
    kdmeas::read_loop [file join $::env(SIGNOFF_DIR) $name]
}

foreach range {1 0} {
    set dm($range) [lindex [kdmeas::phase_margin {*}[loop_file stab_dm_$range]] 1]
    set cm($range) [lindex [kdmeas::phase_margin {*}[loop_file stab_cm_$range]] 1]
    lassign [loop_file stab_amp_$range] freqs mags phases
    set a0($range) [expr {20 * log10([lindex $mags 0])}]
    set gbw($range) [expr {1e-6 * [lindex [kdmeas::phase_margin $freqs $mags $phases] 0]}]
}
lassign [kdmeas::phase_margin {*}[loop_file stab_lpf]] lpf_crossing lpf

puts [format "pm_hi_deg = %.2f" $dm(1)]
puts [format "pm_lo_deg = %.2f" $dm(0)]
puts [format "pm_cm_deg = %.2f" [kdmeas::least [list $cm(1) $cm(0)]]]
puts [format "pm_lpf_deg = %.2f" $lpf]
puts [format "a0_db = %.2f" [kdmeas::least [list $a0(1) $a0(0)]]]
puts [format "gbw_mhz = %.2f" [kdmeas::least [list $gbw(1) $gbw(0)]]]
# near the filter amplifier's GBW: the feedback factor is near 1 above the pole
puts [format "lpf_crossing_mhz = %.4g" [expr {1e-6 * $lpf_crossing}]]
