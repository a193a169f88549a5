# Plot of the core layout for doc/core_layout.png (make layout-plot), under Magic with a display.

if {[tech name] ne "ihp-sg13g2" || ![file exists build/core/core.gds]} {
    puts stderr "doc/plot_layout.tcl: needs the ihp-sg13g2 technology and build/core/core.gds"
    exit 1
}
gds read build/core/core.gds
load core
select top cell
expand

# Downsampling keeps the antialiased plot of 0.3 um pixels to seconds.
plot parameter pnmdownsample 3
plot pnm build/core/core.pnm 900
quit -noprompt
