# range post: settling after each range change to 1% of that range's final reading
lappend auto_path [file join [pwd] lib]
package require kdmeas

set period 20e-6
# switch times and the end of the segment that each one starts
set switches {2.5e-3 6.5e-3 6.5e-3 10.5e-3}

# RANGE hi to lo and back, then RNG hi to x and back
set settles {}
foreach file {range.dat range_x.dat} away {lo x} {
    set table [kdmeas::read_table [file join $env(SIGNOFF_DIR) $file]]
    set times [kdmeas::column $table time]
    set values [kdmeas::column $table reading]
    if {[lindex $times end] < [lindex $switches end] * (1 - 1e-6)} {
        error "range: $file ends at [lindex $times end] s, before the last segment"
    }

    set mean_times {}
    set means {}
    foreach {t mean} [kdmeas::cycle_means $times $values 0 $period] {
        lappend mean_times $t
        lappend means $mean
    }

    foreach {name t_switch t_end} [list to_$away {*}[lrange $switches 0 1] from_$away {*}[lrange $switches 2 3]] {
        set final [kdmeas::cycle_average $times $values $t_end $period 10]
        set kept_times {}
        set kept_means {}
        foreach t $mean_times mean $means {
            if {$t <= $t_end * (1 + 1e-9)} {
                lappend kept_times $t
                lappend kept_means $mean
            }
        }
        set settle [kdmeas::settle_time $kept_times $kept_means $t_switch $final 0.01]
        set finals($name) $final
        puts [format "final_%s_v = %.5f" $name $final]
        puts [format "t_%s_ms = %.4f" $name [expr {1e3 * $settle}]]
        lappend settles [expr {1e3 * $settle}]
    }
    if {$finals(to_$away) == 0} {
        error "range: zero reading in range $away"
    }
}
puts [format "ratio_switched = %.4f" [expr {$finals(from_lo) / $finals(to_lo)}]]
puts [format "ratio_x_switched = %.4f" [expr {$finals(to_x) / $finals(from_x)}]]
puts [format "t_switch_ms = %.4f" [kdmeas::worst $settles]]
