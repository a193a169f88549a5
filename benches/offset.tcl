# offset post: balanced reading in % of each range's FS reading, for the ranges
# named on the command line (hi reads offset.dat, x reads offset_x.dat)
lappend auto_path [file join [pwd] lib]
package require kdmeas

set files {hi {offset.dat ""} x {offset_x.dat _x}}
if {![llength $argv]} {
    error "offset: name the ranges to read (hi, x)"
}

# step times of benches/offset/channel.spice and the decks
set period 20e-6
set t_step 0.64e-3
set t_end 0.96e-3

# Both readings are still approaching the filter's pole when the run ends, so
# each is extrapolated to its final value. The +FS step's approach in windows
# of five cycles gives the pole ratio, and the balanced approach in windows of
# ten cycles is extrapolated with its square.
foreach range $argv {
    if {![dict exists $files $range]} {
        error "offset: no range '$range' (hi, x)"
    }
    lassign [dict get $files $range] file suffix
    set table [kdmeas::read_table [file join $env(SIGNOFF_DIR) $file]]
    set times [kdmeas::column $table time]
    set values [kdmeas::column $table reading]
    set t_last [kdmeas::run_end $times $t_end "offset: range $range's run"]

    set rising [kdmeas::approach $times $values $t_last $period 5]
    set ratio [kdmeas::pole_ratio [list $rising]]
    set balanced [kdmeas::pole_final [kdmeas::approach $times $values $t_step $period 10] \
        [expr {$ratio ** 2}]]
    set loaded [kdmeas::pole_final $rising $ratio]
    set scale [expr {$loaded - $balanced}]
    if {$scale <= 0} {
        error "offset: the +FS step did not raise the range $range reading ($balanced to $loaded V)"
    }
    puts [format "offset%s_v = %.6f" $suffix $balanced]
    puts [format "fs%s_v = %.5f" $suffix $scale]
    puts [format "offset%s_pct = %.4f" $suffix [expr {100.0 * $balanced / $scale}]]
}
