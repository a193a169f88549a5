# Wide-metal spacing (M1.e, M1.f, Mn.e, Mn.f, TM2.bR) by Magic's own DRC, under magic -dnull
#
# The kit's Magic rules carry these as widespacing rules, which the sign-off's
# KLayout deck does not apply. The block is flattened first so that every gap
# between two subcells is checked as drawn.

set rules {M1.e M1.f M2.e M2.f M3.e M3.f M4.e M4.f M5.e M5.f TM2.bR}

proc fail {message} {
    puts "widemetal: $message"
    exit 2
}

foreach name {WIDEMETAL_GDS WIDEMETAL_CELL} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set"
    }
}
set gds $env(WIDEMETAL_GDS)
set cell $env(WIDEMETAL_CELL)
if {[tech name] ne "ihp-sg13g2"} {
    fail "needs the ihp-sg13g2 technology, not [tech name]"
}
if {![file readable $gds]} {
    fail "can't read $gds"
}

# Magic reports an unreadable stream or a missing cell only as a message.
drc off
gds read $gds
if {$cell ni [cellname list allcells]} {
    fail "no cell $cell in $gds"
}
load $cell
select top cell

# an empty cell reads as a box of one internal unit
lassign [box values] x1 y1 x2 y2
if {$x2 - $x1 < 0.1 || $y2 - $y1 < 0.1} {
    fail "cell $cell of $gds is empty"
}
flatten -nolabels widemetal_flat
load widemetal_flat
select top cell
drc style drc(full)
drc check
drc catchup

set found [dict create]
foreach rule $rules {
    dict set found $rule 0
}
foreach {text boxes} [drc listall why] {
    if {[regexp {\((M[1-5]\.[ef]|TM2\.bR)\)\s*$} $text -> rule]} {
        dict incr found $rule [llength $boxes]
    }
}

set total 0
dict for {rule count} $found {
    if {$count > 0} {
        puts "widemetal $cell $rule $count"
        incr total $count
    }
}
puts "widemetal $cell: $total errors of [join $rules {, }] in Magic's full DRC style"
exit [expr {$total > 0}]
