# powerup post: time from the end of the supply ramp until the reading stays
# within 1% of its final value
lappend auto_path [file join [pwd] lib]
package require kdmeas

lassign [kdmeas::step_settling [file join $env(SIGNOFF_DIR) powerup.dat] 10e-6 20e-6 0.01] final settle
puts [format "final_x_v = %.5f" $final]
puts [format "t_powerup_ms = %.4f" [expr {1e3 * $settle}]]
