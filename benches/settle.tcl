# settle post: per-period means, last exit from 1% of the final reading
lappend auto_path [file join [pwd] lib]
package require kdmeas

set period 20e-6
set t_step 0.5e-3

foreach range {hi lo} {
    set table [kdmeas::read_table [file join $env(SIGNOFF_DIR) settle_$range.dat]]
    set times [kdmeas::column $table time]
    set values [kdmeas::column $table reading]

    set final [kdmeas::cycle_average $times $values [lindex $times end] $period 10]
    set mean_times {}
    set means {}
    foreach {t mean} [kdmeas::cycle_means $times $values 0 $period] {
        lappend mean_times $t
        lappend means $mean
    }
    set settle [kdmeas::settle_time $mean_times $means $t_step $final 0.01]
    puts [format "final_%s_v = %.5f" $range $final]
    puts [format "t_%s_ms = %.4f" $range [expr {1e3 * $settle}]]
}
