# ratiox post: gains of ranges hi and x from the core output's cycle means
lappend auto_path [file join [pwd] lib]
package require kdmeas

# +75% FS until 40 us, then -75% FS, each read over the second carrier cycle
# of its step
set period 20e-6
set full_scale {hi 0.005 x 0.00125}

foreach range {hi x} {
    set table [kdmeas::read_table [file join $env(SIGNOFF_DIR) ratiox_$range.dat]]
    set times [kdmeas::column $table time]
    set values [kdmeas::column $table core]
    set t_end [kdmeas::run_end $times 80e-6 "ratiox: range $range's run"]
    set high [kdmeas::cycle_average $times $values 40e-6 $period 1]
    set low [kdmeas::cycle_average $times $values $t_end $period 1]
    set gain($range) [expr {($high - $low) / (1.5 * [dict get $full_scale $range])}]
    if {$gain($range) <= 0} {
        error "ratiox: range $range's core output does not follow the imbalance ($low to $high V)"
    }
    puts [format "high_%s = %.6e" $range $high]
    puts [format "low_%s = %.6e" $range $low]
}
puts [format "gain_hi = %.6f" $gain(hi)]
puts [format "gain_x = %.5f" $gain(x)]
puts [format "ratio_x = %.6f" [expr {$gain(x) / $gain(hi)}]]
