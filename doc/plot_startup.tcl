# Plots the bias start-up at both supply ramps into a PNG.
# usage: tclsh doc/plot_startup.tcl STARTUP_RUN WAVE_RUN OUT.png CAPTION

source [file join [file dirname [file normalize [info script]]] plots dsplots.tcl]

lassign $argv bench_run wave_run png caption
if {$caption eq ""} {
    puts stderr "usage: tclsh doc/plot_startup.tcl STARTUP_RUN WAVE_RUN OUT.png CAPTION"
    exit 2
}

# start-up times from the bench's post script, waveforms from the plotting deck
set marks [dsplots::startup_marks [file join $bench_run post.log]]
set time_us [kdfit::read_values [file join $bench_run post.log] t_us]

# waveforms in us or ms, uA and V
set channel [file tempfile data]
set labels {}
foreach name {fast slow} scale {1e6 1e3} {
    set mark [dict get $marks $name]
    set wave [dsplots::wave [file join $wave_run wave_[dict get $mark ramp]] {supply ib istart}]
    foreach t [dict get $wave time] supply [dict get $wave supply] \
            bias [dict get $wave ib] branch [dict get $wave istart] {
        puts $channel [format "%.6g %.5f %.5f %.5f" [expr {$t * $scale}] $supply \
            [expr {$bias * 1e6}] [expr {$branch * 1e6}]]
    }
    puts $channel "\n"

    if {[dict get $mark settled]} {
        set text [format "start-up time %.2f us" [dict get $mark time_us]]
    } else {
        set text [format "not settled within %.2f us" [dict get $mark time_us]]
    }
    lappend labels [expr {[dict get $mark end] * $scale}] $text
}
close $channel

set caption [dsplots::caption $caption 130]
lassign $labels fast_mark fast_text slow_mark slow_text
set script [string map [list @PNG@ $png @DATA@ $data @CAPTION@ $caption \
        @FAST@ $fast_mark @FAST_TEXT@ $fast_text @SLOW@ $slow_mark @SLOW_TEXT@ $slow_text \
        @TIME@ [format %.2f [dict get $time_us t_us]] @CORNER@ [file tail $bench_run]] {
set terminal pngcairo size 760,640 font ",10" noenhanced
set output "@PNG@"
set multiplot layout 2,1 title "kindemod bias start-up at @CORNER@, start-up time @TIME@ us (worse ramp)" \
    margins 0.09,0.9,0.15,0.88 spacing 0.14
set grid
set ylabel "current (uA)"
set y2label "supply (V)"
set yrange [0:*]
set y2range [0:*]
set ytics nomirror
set y2tics
set autoscale xfix
set key at graph 0.98, graph 0.5 right opaque

set title "fast ramp, 0 to VDD in 1 us"
set xlabel "time (us)"
set arrow 1 from @FAST@, graph 0 to @FAST@, graph 1 nohead dt 2 lw 1.5
set label 1 "@FAST_TEXT@" at @FAST@, graph 0.55 offset 1,0
plot "@DATA@" index 0 using 1:2 axes x1y2 with lines lw 2 lc rgb "gray50" title "supply", \
     "" index 0 using 1:3 with lines lw 2 lc rgb "blue" title "bias", \
     "" index 0 using 1:4 with lines lw 2 lc rgb "red" title "start-up branch"

set title "slow ramp, 0 to VDD in 1 ms"
set xlabel "time (ms)"
set arrow 1 from @SLOW@, graph 0 to @SLOW@, graph 1 nohead dt 2 lw 1.5
set label 1 "@SLOW_TEXT@" at @SLOW@, graph 0.55 right offset -1,0
set key at graph 0.02, graph 0.97 left top opaque
set label 2 "@CAPTION@" at screen 0.01, screen 0.04 font ",8"
plot "@DATA@" index 1 using 1:2 axes x1y2 with lines lw 2 lc rgb "gray50" title "supply", \
     "" index 1 using 1:3 with lines lw 2 lc rgb "blue" title "bias", \
     "" index 1 using 1:4 with lines lw 2 lc rgb "red" title "start-up branch"
unset multiplot
}]
exec gnuplot << $script
file delete $data
