# coretran post: core gain, nonlinearity and offset from five cycle-averaged steps
lappend auto_path [file join [pwd] lib]
package require kdmeas

set period 20e-6
set run_end 22e-6
set full_scale 0.2
set fractions {-0.75 -0.375 0 0.375 0.75}

set inputs {}
set means {}
foreach fraction $fractions {
    set table [kdmeas::read_table [file join $env(SIGNOFF_DIR) coretran_$fraction]]
    lappend inputs [expr {$fraction * $full_scale}]
    lappend means [kdmeas::cycle_average [kdmeas::column $table time] \
        [kdmeas::column $table output] $run_end $period 1]
}

set fit [kdmeas::linfit $inputs $means]
set slope [dict get $fit slope]
puts [format "core_gain = %.5f" $slope]
puts [format "core_nl_pct = %.4f" [kdmeas::nonlinearity_pct $inputs $means $full_scale]]
puts [format "core_offset_v = %.6f" [lindex $means 2]]
puts [format "core_fs_out_v = %.5f" [expr {$slope * $full_scale}]]
