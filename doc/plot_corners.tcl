# Plots the demodulated span and gain of both ranges at each corner into a PNG.
# usage: tclsh doc/plot_corners.tcl DEMOD_RUNS MODEL_RUNS CORNERS OUT.png CAPTION

source [file join [file dirname [file normalize [info script]]] plots dsplots.tcl]

lassign $argv demod_root model_root corners png caption
if {$caption eq ""} {
    puts stderr "usage: tclsh doc/plot_corners.tcl DEMOD_RUNS MODEL_RUNS CORNERS OUT.png CAPTION"
    exit 2
}

set channel [file tempfile data]
set span_top 0.0
set gain_top 0.0
foreach row [dsplots::corner_rows $demod_root $model_root $corners] {
    puts $channel $row
    lassign $row - span_hi span_lo gain_hi gain_model_hi gain_lo gain_model_lo
    set span_top [expr {max($span_top, $span_hi, $span_lo)}]
    set gain_top [expr {max($gain_top, $gain_hi, $gain_model_hi, $gain_lo, $gain_model_lo)}]
}
close $channel

# headroom above the bars for the keys
set span_top [expr {1.3 * $span_top}]
set gain_top [expr {1.3 * $gain_top}]
set caption [dsplots::caption $caption 110]

set script [string map [list @PNG@ $png @DATA@ $data @CAPTION@ $caption \
        @SPAN_TOP@ $span_top @GAIN_TOP@ $gain_top @LAST@ [expr {[llength $corners] - 1}]] {
set terminal pngcairo size 640,400 font ",9" noenhanced
set output "@PNG@"
set multiplot layout 1,2 title "kindemod demodulated span and gain at the locked corners" \
    margins 0.09,0.98,0.2,0.86 spacing 0.1
set style data histogram
set style histogram clustered gap 1
set style fill solid 0.8 border -1
set boxwidth 0.9
set grid ytics
set xtics nomirror scale 0
set xrange [-0.6:@LAST@ + 0.6]
set key top right samplen 1.5 spacing 0.9

set title "span of OUT - REF, -75% to +75% FS"
set ylabel "span (V)"
set yrange [0:@SPAN_TOP@]
plot "@DATA@" using 2:xticlabels(1) lc rgb "#1f5fb4" title "hi", \
     "" using 3 lc rgb "#e07b1a" title "lo"

set title "gain, reading per unit imbalance"
set ylabel "gain (V/V)"
set yrange [0:@GAIN_TOP@]
set label 1 "@CAPTION@" at screen 0.01, screen 0.055 font ",7"
plot "@DATA@" using 4:xticlabels(1) lc rgb "#1f5fb4" title "hi", \
     "" using 5 lc rgb "#8fb3e0" title "hi model", \
     "" using 6 lc rgb "#e07b1a" title "lo", \
     "" using 7 lc rgb "#f2c08f" title "lo model"
unset multiplot
}]
exec gnuplot << $script
file delete $data
