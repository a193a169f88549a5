# powerup post: time from the end of the supply ramp until the reading stays
# within 1% of its final value
lappend auto_path [file join [pwd] lib]
package require kdmeas

set period 20e-6
set ramp_end 10e-6
set run_end 3e-3

set table [kdmeas::read_table [file join $env(SIGNOFF_DIR) powerup.dat]]
set times [kdmeas::column $table time]
set values [kdmeas::column $table reading]
set final [kdmeas::cycle_average $times $values $run_end $period 10]
set settle [kdmeas::mean_settling $times $values $ramp_end $run_end $period $final 0.01]
puts [format "final_x_v = %.5f" $final]
puts [format "t_powerup_ms = %.4f" [expr {1e3 * $settle}]]
