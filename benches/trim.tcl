# trim: best carrier-phase code of each range at this corner, and the
# quadrature rejection there
source [file join [pwd] benches command.tcl]
cd $dir

# trim angles at this corner, from the trim's block bench
prepare benches/phtrim.sp phtrim {}
simulate phtrim
set post [post phtrim.tcl phtrim_post]
set names {span_deg step_max_deg step_min_deg}
for {set code 0} {$code < 32} {incr code} {
    lappend names angle_${code}_deg
}
set trim [kdfit::read_values $post $names]
set angles {}
for {set code 0} {$code < 32} {incr code} {
    lappend angles [dict get $trim angle_${code}_deg]
}

# In-phase and quadrature readings of one range at one code: the angle by which
# the signal misses the carrier, and the rejection. Each level lasts two carrier
# cycles and is read over the second.
proc measure {range code} {
    global dir settings
    set target quad_${range}_$code
    prepare benches/trim/quad.sp $target [list ".param [dict get $settings $range] code=$code"] \
        [list ".param rng=1 rng1=0 rng0=0 code=0 fs=0.005" "" "wrdata quad.dat" "wrdata $target.dat"]
    simulate $target
    set table [kdmeas::read_table [file join $dir $target.dat]]
    set times [kdmeas::column $table time]
    set values [kdmeas::column $table core]
    set t_end [kdmeas::run_end $times 160e-6 "trim: $target"]
    set means {}
    foreach level_end [list 40e-6 80e-6 120e-6 $t_end] {
        lappend means [kdmeas::cycle_average $times $values $level_end 20e-6 1]
    }
    lassign $means i_plus i_minus q_plus q_minus
    return [kdmeas::quadrature [expr {($i_plus - $i_minus) / 2}] [expr {($q_plus - $q_minus) / 2}]]
}

set settings {
    hi "rng=1 rng1=0 rng0=0 fs=0.005"
    lo "rng=0 rng1=0 rng0=0 fs=0.02"
    x "rng=1 rng1=1 rng0=1 fs=0.00125"
}

set datasheet_codes {hi 7 lo 5 x 7}

# The untrimmed error e0 moves by about one degree for each degree of trim, in
# the sense that the carrier lag brings the signal back. The first guess takes
# that sense, the second the slope that the first one showed.
foreach range {hi lo x} {
    lassign [measure $range 0] error0 rejection0
    set tried [dict create 0 [list $error0 $rejection0]]
    set code [kdmeas::nearest $angles [expr {abs($error0)}]]
    if {$code != 0} {
        dict set tried $code [measure $range $code]
        set moved [expr {[lindex [dict get $tried $code] 0] - $error0}]
        set slope [expr {$moved / [lindex $angles $code]}]
        if {abs($slope) > 0.3} {
            set next [kdmeas::nearest $angles [expr {-$error0 / $slope}]]
            if {![dict exists $tried $next]} {
                dict set tried $next [measure $range $next]
            }
        }
    }

    # the datasheet's code for this range with no cable, found at tt
    set held [dict get $datasheet_codes $range]
    if {![dict exists $tried $held]} {
        dict set tried $held [measure $range $held]
    }

    set best 0
    dict for {candidate result} $tried {
        if {abs([lindex $result 0]) < abs([lindex [dict get $tried $best] 0])} {
            set best $candidate
        }
    }
    puts [format "phase0_%s_deg = %.3f" $range $error0]
    puts [format "rej0_%s_db = %.2f" $range $rejection0]
    puts [format "code_%s = %d" $range $best]
    puts [format "phase_%s_deg = %.3f" $range [lindex [dict get $tried $best] 0]]
    puts [format "rej_%s_db = %.2f" $range [lindex [dict get $tried $best] 1]]
    puts [format "rej_held_%s_db = %.2f" $range [lindex [dict get $tried $held] 1]]
    puts [format "runs_%s = %d" $range [dict size $tried]]
}
foreach name {span_deg step_max_deg step_min_deg} {
    puts [format "%s = %.4f" $name [dict get $trim $name]]
}
