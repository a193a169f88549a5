# range post: settling after each range change to 1% of that range's final reading
lappend auto_path [file join [pwd] lib]
package require kdmeas

set period 20e-6
# switch times and the end of the segment that each one starts
set switches {2e-3 4e-3 4e-3 6e-3}

# Each final value comes from one pole fitted 1 ms after its switch, while
# every corner still moves by far more than the solver's noise.
set fit_delay 1e-3

# RANGE hi to lo and back, then RNG hi to x and back
set segments {}
set approaches {}
foreach file {range.dat range_x.dat} away {lo x} {
    set table [kdmeas::read_table [file join $env(SIGNOFF_DIR) $file]]
    set times($away) [kdmeas::column $table time]
    set values($away) [kdmeas::column $table reading]
    foreach {name t_switch t_end} [list to_$away {*}[lrange $switches 0 1] from_$away {*}[lrange $switches 2 3]] {
        lappend segments $name $away $t_switch $t_end
        lappend approaches [kdmeas::approach $times($away) $values($away) \
            [expr {$t_switch + $fit_delay}] $period 5]
    }
}
set ratio [kdmeas::pole_ratio $approaches]

set settles {}
foreach {name away t_switch t_end} $segments means $approaches {
    set final [kdmeas::pole_final $means $ratio]
    set settle [kdmeas::mean_settling $times($away) $values($away) $t_switch $t_end $period $final 0.01]
    set finals($name) $final
    puts [format "final_%s_v = %.5f" $name $final]
    puts [format "t_%s_ms = %.4f" $name [expr {1e3 * $settle}]]
    lappend settles [expr {1e3 * $settle}]
}
foreach name {to_lo from_x} {
    if {$finals($name) == 0} {
        error "range: zero final reading $name"
    }
}
puts [format "ratio_switched = %.4f" [expr {$finals(from_lo) / $finals(to_lo)}]]
puts [format "ratio_x_switched = %.4f" [expr {$finals(to_x) / $finals(from_x)}]]
puts [format "t_switch_ms = %.4f" [kdmeas::worst $settles]]
