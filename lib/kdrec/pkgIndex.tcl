package ifneeded kdrec 1.0 [list source [file join $dir kdrec.tcl]]
