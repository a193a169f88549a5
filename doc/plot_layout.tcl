# Plot of one drawn block for doc/BLOCK_layout.png (make layout-plot), under Magic with a display

set block [expr {[info exists env(LAYOUT_BLOCK)] ? $env(LAYOUT_BLOCK) : ""}]
set width [expr {[info exists env(LAYOUT_WIDTH)] ? $env(LAYOUT_WIDTH) : 600}]
set gds build/$block/$block.gds
if {[tech name] ne "ihp-sg13g2" || $block eq "" || ![file exists $gds]} {
    puts stderr "doc/plot_layout.tcl: needs the ihp-sg13g2 technology, LAYOUT_BLOCK and its $gds"
    exit 1
}
gds read $gds
load $block
select top cell
expand

# Downsampling keeps the antialiased plot of 0.3 um pixels to seconds.
plot parameter pnmdownsample 3
plot pnm build/$block/$block.pnm $width
quit -noprompt
