# Plots the demodulated transfer curve of one demod run folder into a PNG.
# usage: tclsh doc/plot_demod.tcl RUN_FOLDER OUT.png [TITLE]

lassign $argv run png title
if {$png eq ""} {
    puts stderr "usage: tclsh doc/plot_demod.tcl RUN_FOLDER OUT.png \[TITLE\]"
    exit 2
}
if {$title eq ""} {
    set title "kindemod demodulated reading, [file tail $run]"
}

# the bench's own post script gives the settled readings
set output [exec env SIGNOFF_DIR=$run tclsh benches/demod.tcl]
set data [file join [file dirname $png] demod_points.tmp]
set channel [open $data w]
foreach range {hi lo x} {
    set count 0
    foreach {- percent reading} [regexp -all -inline -line "^reading_${range}_(\\S+) = (\\S+)$" $output] {
        puts $channel "$percent $reading"
        incr count
    }
    if {$count == 0} {
        error "plot: no readings of range $range in $run"
    }
    puts $channel "\n"
}
close $channel

set script [string map [list @PNG@ $png @DATA@ $data @TITLE@ $title] {
set terminal pngcairo size 720,480 font ",11"
set output "@PNG@"
set title "@TITLE@"
set xlabel "bridge imbalance (% of the range's full scale)"
set ylabel "OUT - REF (V)"
set grid
set key top left
plot "@DATA@" index 0 using 1:2 with linespoints pt 7 ps 1.6 title "range hi (FS 5 mV)", \
     "@DATA@" index 1 using 1:2 with linespoints pt 5 dt 2 title "range lo (FS 20 mV)", \
     "@DATA@" index 2 using 1:2 with linespoints pt 9 dt 3 title "range x (FS 1.25 mV)"
}]
exec gnuplot << $script
file delete $data
