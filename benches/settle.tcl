# settle post: per-period means, last exit from 1% of the final reading
lappend auto_path [file join [pwd] lib]
package require kdmeas

foreach range {hi lo x} {
    lassign [kdmeas::step_settling [file join $env(SIGNOFF_DIR) settle_$range.dat] 0.5e-3 20e-6 0.01] final settle
    puts [format "final_%s_v = %.5f" $range $final]
    puts [format "t_%s_ms = %.4f" $range [expr {1e3 * $settle}]]
}
