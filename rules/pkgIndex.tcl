package ifneeded kdrules 1.0 [list apply {{dir} {
    foreach file {gds.tcl gdswrite.tcl region.tcl latchup.tcl widemetal.tcl measure.tcl} {
        source [file join $dir $file]
    }
    package provide kdrules 1.0
}} $dir]
