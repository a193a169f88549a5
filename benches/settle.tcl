# settle post: per-period means, last exit from 1% of the final reading
lappend auto_path [file join [pwd] lib]
package require kdmeas

set period 20e-6
set step 0.1e-3
set run_end 2.1e-3

# The final values come from one pole fitted 1 ms after the step, while every
# corner still moves by far more than the solver's noise. Window means taken
# 2.5 ms after the step gave a ratio of 1.38 at tt (389b361, settle).
set fit_end [expr {$step + 1e-3}]

set approaches {}
foreach range {hi lo x} {
    set table [kdmeas::read_table [file join $env(SIGNOFF_DIR) settle_$range.dat]]
    set times($range) [kdmeas::column $table time]
    set values($range) [kdmeas::column $table reading]
    lappend approaches [kdmeas::approach $times($range) $values($range) $fit_end $period 5]
}
set ratio [kdmeas::pole_ratio $approaches]

foreach range {hi lo x} means $approaches {
    set final [kdmeas::pole_final $means $ratio]
    set settle [kdmeas::mean_settling $times($range) $values($range) $step $run_end $period $final 0.01]
    puts [format "final_%s_v = %.5f" $range $final]
    puts [format "t_%s_ms = %.4f" $range [expr {1e3 * $settle}]]
}
