# demod post: settled readings from each step's approach, fit, nonlinearity, ratio, span
lappend auto_path [file join [pwd] lib]
package require kdmeas

set period 20e-6
set lead 0.2e-3
set hold 0.4e-3
set cycles 5
# step order of ranges hi and x; range lo runs it reversed
set fractions {-1.10 -0.75 -0.375 0 0.375 0.75 1.10}

# Settled reading of each step, from three back-to-back windows of five
# carrier cycles at the end of its hold. The filter's single slow pole is
# fitted over the whole range, and each step's approach is extrapolated with it.
proc step_readings {path range} {
    global period lead hold cycles fractions
    set table [kdmeas::read_table $path]
    set times [kdmeas::column $table time]
    set values [kdmeas::column $table reading]

    set approaches {}
    for {set step 1} {$step <= [llength $fractions]} {incr step} {
        set t_end [expr {$lead + $step * $hold}]
        lappend approaches [kdmeas::approach $times $values $t_end $period $cycles]
    }
    set ratio [kdmeas::pole_ratio $approaches]
    puts [format "tau_%s_ms = %.4f" $range [expr {-$cycles * $period / log($ratio) * 1e3}]]

    return [lmap means $approaches {kdmeas::pole_final $means $ratio}]
}

set dir $env(SIGNOFF_DIR)
foreach range {hi lo x} direction {1 -1 1} fs {0.005 0.02 0.00125} {
    set inner_x {}
    set inner_y {}
    set outer {}
    foreach fraction $fractions reading [step_readings [file join $dir demod_$range.dat] $range] {
        set signed [expr {$direction * $fraction}]
        puts [format "reading_%s_%+.1f = %.6f" $range [expr {100 * $signed}] $reading]
        if {abs($signed) <= 0.75} {
            lappend inner_x [expr {$signed * $fs}]
            lappend inner_y $reading
        } else {
            lappend outer [expr {$signed * $fs}] $reading
        }
        if {$signed == 0.75} {
            set top($range) $reading
        } elseif {$signed == -0.75} {
            set bottom($range) $reading
        }
    }

    set fit [kdmeas::linfit $inner_x $inner_y]
    set slope($range) [dict get $fit slope]
    set nl($range) [kdmeas::nonlinearity_pct $inner_x $inner_y $fs]

    # +-110% FS against the line: room for full scale plus the allowed offset
    set deviations {}
    foreach {x reading} $outer {
        set line [expr {$slope($range) * $x + [dict get $fit intercept]}]
        lappend deviations [expr {100.0 * abs($reading - $line) / abs($slope($range) * $fs)}]
    }
    set edge($range) [kdmeas::worst $deviations]
}

puts [format "nl_hi_pct = %.4f" $nl(hi)]
puts [format "nl_lo_pct = %.4f" $nl(lo)]
puts [format "nl_x_pct = %.4f" $nl(x)]
puts [format "ratio = %.5f" [expr {$slope(hi) / $slope(lo)}]]
puts [format "ratio_x = %.5f" [expr {$slope(x) / $slope(hi)}]]
puts [format "span_hi_v = %.5f" [expr {$top(hi) - $bottom(hi)}]]
puts [format "span_lo_v = %.5f" [expr {$top(lo) - $bottom(lo)}]]
puts [format "span_x_v = %.5f" [expr {$top(x) - $bottom(x)}]]
puts [format "edge_dev_pct = %.3f" [kdmeas::worst [list $edge(hi) $edge(lo) $edge(x)]]]
