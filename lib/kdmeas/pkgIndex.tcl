package ifneeded kdmeas 1.0 [list source [file join $dir kdmeas.tcl]]
