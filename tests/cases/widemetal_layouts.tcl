# Small layouts for the wide-metal check, one GDS each into the folder $env(WIDEMETAL_OUT), under magic -dnull

proc block {name boxes} {
    cellname create $name
    load $name
    foreach {layer x1 y1 x2 y2} $boxes {
        box ${x1}um ${y1}um ${x2}um ${y2}um
        paint $layer
    }
    gds write [file join $::env(WIDEMETAL_OUT) $name.gds]
}

drc off

# 0.5 um lines 0.21 um apart over 5 um: M1.e only
block m1_gap {metal1 0 0 0.5 5  metal1 0.71 0 1.21 5}

# the same lines 0.23 um apart, clear of M1.e's 0.22 um
block m1_clear {metal1 0 0 0.5 5  metal1 0.73 0 1.23 5}

# 0.5 um Metal2 lines 0.23 um apart: M2.e
block m2_gap {metal2 0 0 0.5 5  metal2 0.73 0 1.23 5}

# Metal4 lines 0.25 um apart, clear of M4.e
block m4_clear {metal4 0 0 0.5 5  metal4 0.75 0 1.25 5}

# a 0.21 um slot, 3 um long, in a 5 um Metal1 plate
block m1_slot {metal1 0 0 2.4 5  metal1 2.61 0 5 5  metal1 2.4 0 2.61 1  metal1 2.4 4 2.61 5}

# 12 um plates 0.5 um apart over 12 um: M1.f, clear of M1.e
block m1_plates {metal1 0 0 12 12  metal1 12.5 0 24.5 12}

# a cell with nothing drawn
block blank {}

quit -noprompt
