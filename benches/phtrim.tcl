# phtrim post: trim angles, steps, the fitted lag network and switched-node swing
lappend auto_path [file join [pwd] lib]
package require kdmeas

set dir $env(SIGNOFF_DIR)
set omega [expr {2 * acos(-1) * 50e3}]
set source_ohm 1000.0

# one row per code, in code order
set table [kdmeas::read_table [file join $dir phtrim_ac]]
set rows {}
foreach code [kdmeas::column $table code] lag [kdmeas::column $table lag_y] \
        trim [kdmeas::column $table lag_trim] {
    lappend rows [list [expr {int(round($code))}] $lag $trim]
}
set rows [lsort -integer -index 0 $rows]
set expected {}
for {set code 0} {$code < 32} {incr code} {
    lappend expected $code
}
if {[lmap row $rows {lindex $row 0}] ne $expected} {
    error "phtrim: the AC table does not hold codes 0 to 31 once each"
}
set lags [lmap row $rows {lindex $row 1}]
set lag0 [lindex $lags 0]
if {abs($lag0) > 30} {
    error "phtrim: code 0 lags by $lag0 deg, not a small lag"
}

# angles against code 0 and the steps between neighbours
set steps {}
for {set code 0} {$code < 32} {incr code} {
    set angle [expr {[lindex $lags $code] - $lag0}]
    puts [format "angle_%d_deg = %.4f" $code $angle]
    if {$code > 0} {
        lappend steps [expr {[lindex $lags $code] - [lindex $lags $code-1]}]
    }
}
puts [format "span_deg = %.4f" [expr {[lindex $lags 31] - $lag0}]]
puts [format "step_max_deg = %.4f" [kdmeas::worst $steps]]
puts [format "step_min_deg = %.4f" [kdmeas::least $steps]]
puts [format "lag0_deg = %.4f" $lag0]

# The behavioural lag is atan(omega r (c0 + code cu)) against the source. r is
# the series resistance that the bank sees, the bench's 1 kohm plus the trim's
# resistor, and c0 takes in the core's own small lag.
set rtrim [lindex [kdmeas::column [kdmeas::read_table [file join $dir phtrim_r]] rtrim] 0]
if {$rtrim <= 0} {
    error "phtrim: trim resistance of $rtrim ohm"
}
set r [expr {$source_ohm + $rtrim}]
set codes {}
set tangents {}
foreach row $rows {
    lappend codes [lindex $row 0]
    lappend tangents [expr {tan([lindex $row 1] * acos(-1) / 180)}]
}
set fit [kdmeas::linfit $codes $tangents]
set c0 [expr {[dict get $fit intercept] / ($omega * $r)}]
set cu [expr {[dict get $fit slope] / ($omega * $r)}]
set errors {}
foreach code $codes lag $lags {
    set model [expr {atan($omega * $r * ($c0 + $code * $cu)) * 180 / acos(-1)}]
    lappend errors [expr {abs($model - $lag)}]
}
puts [format "rtrim_ohm = %.1f" $rtrim]
puts [format "r_ohm = %.1f" $r]
puts [format "c0_f = %.4e" $c0]
puts [format "cu_f = %.4e" $cu]
puts [format "fit_error_deg = %.4f" [kdmeas::worst $errors]]
puts [format "lag0_trim_deg = %.4f" [lindex $rows 0 2]]
puts [format "lag0_core_deg = %.4f" [expr {$lag0 - [lindex $rows 0 2]}]]

# Switched nodes over both common-mode runs, code 0, then 31 from 45 us, then 0
# from 105 us. The steady figures leave out 5 us after each code edge, where
# both gates of a bank conduct for a moment and pull the carrier line to VSS.
set edges {45e-6 105e-6}
set settle 5e-6
set nodes {carpt carnt platep4 platep3 platep2 platep1 platep0 platen4 platen3 platen2 platen1 platen0}
foreach node $nodes {
    set low($node) {}
    set high($node) {}
}
set steady {}
foreach cm {0.9 1.4} {
    set wave [kdmeas::read_table [file join $dir phtrim_tran_$cm]]
    set times [kdmeas::column $wave time]
    if {[lindex $times end] < [lindex $edges end] + 2 * $settle} {
        error "phtrim: transient ends at [lindex $times end] s, before the last code edge has settled"
    }
    foreach node $nodes {
        set values [kdmeas::column $wave $node]
        lappend low($node) [kdmeas::least $values]
        lappend high($node) [kdmeas::worst $values]
        foreach t $times v $values {
            set quiet 1
            foreach edge $edges {
                if {$t >= $edge && $t < $edge + $settle} {
                    set quiet 0
                }
            }
            if {$quiet} {
                lappend steady $v
            }
        }
    }
}
set lows {}
set highs {}
foreach node $nodes {
    set node_low [kdmeas::least $low($node)]
    set node_high [kdmeas::worst $high($node)]
    puts [format "%s_min_v = %.4f" $node $node_low]
    puts [format "%s_max_v = %.4f" $node $node_high]
    lappend lows $node_low
    lappend highs $node_high
}
puts [format "switched_min_v = %.4f" [kdmeas::least $lows]]
puts [format "switched_max_v = %.4f" [kdmeas::worst $highs]]
puts [format "steady_min_v = %.4f" [kdmeas::least $steady]]
puts [format "steady_max_v = %.4f" [kdmeas::worst $steady]]
