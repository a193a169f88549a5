# offset post: balanced reading in % of each range's FS reading, for the ranges
# named on the command line (hi reads offset.dat, x reads offset_x.dat)
lappend auto_path [file join [pwd] lib]
package require kdmeas

set files {hi {offset.dat ""} x {offset_x.dat _x}}
if {![llength $argv]} {
    error "offset: name the ranges to read (hi, x)"
}
set period 20e-6
foreach range $argv {
    if {![dict exists $files $range]} {
        error "offset: no range '$range' (hi, x)"
    }
    lassign [dict get $files $range] file suffix
    set table [kdmeas::read_table [file join $env(SIGNOFF_DIR) $file]]
    set times [kdmeas::column $table time]
    set values [kdmeas::column $table reading]

    set balanced [kdmeas::cycle_average $times $values 1e-3 $period 10]
    set loaded [kdmeas::cycle_average $times $values [lindex $times end] $period 10]
    set scale [expr {$loaded - $balanced}]
    if {$scale <= 0} {
        error "offset: the +FS step did not raise the range $range reading ($balanced to $loaded V)"
    }
    puts [format "offset%s_v = %.6f" $suffix $balanced]
    puts [format "fs%s_v = %.5f" $suffix $scale]
    puts [format "offset%s_pct = %.4f" $suffix [expr {100.0 * $balanced / $scale}]]
}
