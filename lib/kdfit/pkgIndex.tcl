package ifneeded kdfit 1.0 [list source [file join $dir kdfit.tcl]]
