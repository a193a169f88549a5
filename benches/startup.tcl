# startup post: time from the end of each ramp until the bias stays within 5%
# of its conducting state with the start-up branch under 1 uA
lappend auto_path [file join [pwd] lib]
package require kdmeas

set times_us {}
foreach ramp {1e-6 1e-3} {
    set table [kdmeas::read_table [file join $env(SIGNOFF_DIR) startup_$ramp]]
    set times [kdmeas::column $table time]
    set bias [kdmeas::column $table ib]
    set branch [kdmeas::column $table istart]
    set supply [kdmeas::column $table idd]
    set reference [lindex [kdmeas::column $table ib_op] 0]
    if {$reference <= 0} {
        error "startup: conducting-state current $reference A is not positive"
    }

    # one figure of both conditions: at most 1 when settled
    set distance [lmap current $bias start $branch {
        expr {max(abs($current / $reference - 1) / 0.05, abs($start) / 1e-6)}
    }]
    # A run that ends outside the band gives its whole length after the ramp,
    # a lower bound that fails the row, and says so.
    set name [expr {$ramp < 1e-4 ? "fast" : "slow"}]
    if {[lindex $distance end] > 1} {
        set settle [expr {1e6 * ([lindex $times end] - $ramp)}]
        puts "settled_$name = 0"
    } else {
        set exit [kdmeas::last_exit $times $distance -1 1]
        set settle [expr {max(0.0, 1e6 * ($exit - $ramp))}]
        puts "settled_$name = 1"
    }
    puts [format "t_%s_us = %.3f" $name $settle]
    lappend times_us $settle

    if {$ramp > 1e-4} {
        set peak [kdmeas::worst $supply]
        puts [format "ipeak_ratio = %.4f" [expr {$peak / [lindex $supply end]}]]
    }
}
puts [format "t_us = %.3f" [kdmeas::worst $times_us]]
