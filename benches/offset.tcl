# offset post: balanced reading in % of the high-gain FS reading
lappend auto_path [file join [pwd] lib]
package require kdmeas

set period 20e-6
set table [kdmeas::read_table [file join $env(SIGNOFF_DIR) offset.dat]]
set times [kdmeas::column $table time]
set values [kdmeas::column $table reading]

set balanced [kdmeas::cycle_average $times $values 1e-3 $period 10]
set loaded [kdmeas::cycle_average $times $values [lindex $times end] $period 10]
set scale [expr {$loaded - $balanced}]
if {$scale <= 0} {
    error "offset: the +FS step did not raise the reading ($balanced to $loaded V)"
}
puts [format "offset_v = %.6f" $balanced]
puts [format "fs_v = %.5f" $scale]
puts [format "offset_pct = %.4f" [expr {100.0 * $balanced / $scale}]]
