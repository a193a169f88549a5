# kdmeas: waveform measurements for the kindemod benches

package require Tcl 8.6
package provide kdmeas 1.0

namespace eval kdmeas {
    namespace export read_text read_table column cycle_average cycle_means linfit \
        nonlinearity_pct last_exit settle_time worst least read_loop phase_margin \
        read_noise_parts quadrature nearest mean_settling approach pole_ratio pole_final \
        run_end
}

# a whole text file, or an error that names what was missing
proc kdmeas::read_text {path what} {
    if {![file readable $path]} {
        error "kdmeas: no $what at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# ngspice wrdata table (wr_vecnames, wr_singlescale)
proc kdmeas::read_table {path} {
    set text [read_text $path table]

    set lines {}
    foreach line [split $text \n] {
        if {[string trim $line] ne ""} {
            lappend lines $line
        }
    }
    if {[llength $lines] < 2} {
        error "kdmeas: $path holds no data rows"
    }

    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    foreach name $names {
        if {[string is double -strict $name]} {
            error "kdmeas: $path has no header of vector names"
        }
    }
    set columns [lmap name $names {list}]
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            error "kdmeas: $path line $row has [llength $fields] fields, not [llength $names]"
        }
        set index 0
        foreach field $fields {
            if {![string is double -strict $field]} {
                error "kdmeas: $path line $row: '$field' is not a number"
            }
            lset columns $index end+1 $field
            incr index
        }
    }

    set table [dict create]
    foreach name $names column $columns {
        dict set table $name $column
    }
    return $table
}

proc kdmeas::column {table name} {
    if {![dict exists $table $name]} {
        error "kdmeas: no column '$name' (have [dict keys $table])"
    }
    return [dict get $table $name]
}

# linear interpolation of a sampled waveform at time t
proc kdmeas::Interpolate {times values t} {
    set count [llength $times]
    set low 0
    set high [expr {$count - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

proc kdmeas::CheckWave {times values} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "kdmeas: waveform needs equal time and value lists of two or more samples"
    }
    set previous -Inf
    foreach t $times {
        if {![string is double -strict $t] || $t < $previous} {
            error "kdmeas: time axis is not ascending at '$t'"
        }
        set previous $t
    }
}

# mean over [start, stop], trapezoidal, window edges interpolated
proc kdmeas::WindowMean {times values start stop} {
    if {$stop <= $start} {
        error "kdmeas: empty averaging window"
    }
    if {$start < [lindex $times 0] || $stop > [lindex $times end]} {
        error "kdmeas: window $start to $stop lies outside the waveform"
    }
    set area 0.0
    set t_prev $start
    set v_prev [Interpolate $times $values $start]
    foreach t $times v $values {
        if {$t <= $start} {
            continue
        }
        if {$t >= $stop} {
            break
        }
        set area [expr {$area + 0.5 * ($v + $v_prev) * ($t - $t_prev)}]
        set t_prev $t
        set v_prev $v
    }
    set v_stop [Interpolate $times $values $stop]
    set area [expr {$area + 0.5 * ($v_stop + $v_prev) * ($stop - $t_prev)}]
    return [expr {$area / ($stop - $start)}]
}

# mean of the last cycles whole periods before t_end
proc kdmeas::cycle_average {times values t_end period cycles} {
    CheckWave $times $values
    if {$period <= 0 || $cycles < 1} {
        error "kdmeas: period and cycle count must be positive"
    }
    return [WindowMean $times $values [expr {$t_end - $cycles * $period}] $t_end]
}

# one mean per whole period from t_start on: {period_end mean ...}
proc kdmeas::cycle_means {times values t_start period} {
    CheckWave $times $values
    if {$period <= 0} {
        error "kdmeas: period must be positive"
    }
    set result {}
    set t_last [lindex $times end]
    for {set k 1} {$t_start + $k * $period <= $t_last * (1 + 1e-12)} {incr k} {
        set stop [expr {min($t_start + $k * $period, $t_last)}]
        set start [expr {$stop - $period}]
        lappend result $stop [WindowMean $times $values $start $stop]
    }
    if {![llength $result]} {
        error "kdmeas: waveform shorter than one period"
    }
    return $result
}

# A settling reading's approach: three means of whole periods, back to back,
# the last ending at t_end, oldest first
proc kdmeas::approach {times values t_end period cycles} {
    CheckWave $times $values
    if {$period <= 0 || $cycles < 1} {
        error "kdmeas: period and cycle count must be positive"
    }
    set span [expr {$cycles * $period}]
    set means {}
    foreach windows {3 2 1} {
        set start [expr {$t_end - $windows * $span}]
        lappend means [WindowMean $times $values $start [expr {$start + $span}]]
    }
    return $means
}

# The ratio q of successive differences of single-pole approaches of one time
# constant, pooled by least squares over all of them, so that a large step
# outweighs a settled one. q is exp(-span / tau).
proc kdmeas::pole_ratio {approaches} {
    set products 0.0
    set squares 0.0
    foreach means $approaches {
        CheckApproach $means
        lassign $means first second third
        set products [expr {$products + ($second - $first) * ($third - $second)}]
        set squares [expr {$squares + ($second - $first) ** 2}]
    }
    if {$squares == 0} {
        error "kdmeas: no approach moves, so no pole ratio"
    }
    set ratio [expr {$products / $squares}]
    if {$ratio <= 0 || $ratio >= 1} {
        error "kdmeas: approaches with a ratio of $ratio are not a settling single pole"
    }
    return $ratio
}

# final value of a single-pole approach whose differences shrink by q a window
proc kdmeas::pole_final {means ratio} {
    CheckApproach $means
    if {![string is double -strict $ratio] || $ratio <= 0 || $ratio >= 1} {
        error "kdmeas: pole ratio '$ratio' is not between 0 and 1"
    }
    lassign $means - second third
    return [expr {$third + ($third - $second) * $ratio / (1 - $ratio)}]
}

proc kdmeas::CheckApproach {means} {
    if {[llength $means] != 3} {
        error "kdmeas: an approach is three window means, not '$means'"
    }
    foreach mean $means {
        if {![string is double -strict $mean]} {
            error "kdmeas: window mean '$mean' is not a number"
        }
    }
}

# least-squares line: dict slope, intercept, residuals
proc kdmeas::linfit {xs ys} {
    set count [llength $xs]
    if {$count < 2 || $count != [llength $ys]} {
        error "kdmeas: a fit needs two or more points in equal lists"
    }
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set denominator [expr {$count * $sxx - $sx * $sx}]
    if {$denominator == 0} {
        error "kdmeas: all x values are equal"
    }
    set slope [expr {($count * $sxy - $sx * $sy) / $denominator}]
    set intercept [expr {($sy - $slope * $sx) / $count}]
    set residuals [lmap x $xs y $ys {expr {$y - ($slope * $x + $intercept)}}]
    return [dict create slope $slope intercept $intercept residuals $residuals]
}

# largest fit residual over slope times full scale, in percent
proc kdmeas::nonlinearity_pct {xs ys full_scale} {
    set fit [linfit $xs $ys]
    set slope [dict get $fit slope]
    if {$slope == 0} {
        error "kdmeas: zero slope, no full-scale output"
    }
    set largest 0.0
    foreach residual [dict get $fit residuals] {
        set largest [expr {max($largest, abs($residual))}]
    }
    return [expr {100.0 * $largest / abs($slope * $full_scale)}]
}

# time of the last exit from [low, high]: the interpolated crossing after
# the last sample outside; the first time if no sample is outside
proc kdmeas::last_exit {times values low high} {
    CheckWave $times $values
    if {$low > $high} {
        error "kdmeas: band $low to $high is empty"
    }
    set last_outside -1
    set index 0
    foreach v $values {
        if {$v < $low || $v > $high} {
            set last_outside $index
        }
        incr index
    }
    if {$last_outside < 0} {
        return [lindex $times 0]
    }
    if {$last_outside == [llength $values] - 1} {
        error "kdmeas: waveform ends outside the band $low to $high"
    }
    set t0 [lindex $times $last_outside]
    set t1 [lindex $times $last_outside+1]
    set v0 [lindex $values $last_outside]
    set v1 [lindex $values $last_outside+1]
    set edge [expr {$v0 > $high ? $high : $low}]
    return [expr {$t0 + ($t1 - $t0) * ($edge - $v0) / ($v1 - $v0)}]
}

# settling after t_step to within a relative band of the final value
proc kdmeas::settle_time {times values t_step final band} {
    set half [expr {abs($final) * $band}]
    if {$half == 0} {
        error "kdmeas: final value is zero, no relative band"
    }
    set kept_times {}
    set kept_values {}
    foreach t $times v $values {
        if {$t >= $t_step} {
            lappend kept_times $t
            lappend kept_values $v
        }
    }
    if {[llength $kept_times] < 2} {
        error "kdmeas: no samples after the step at $t_step"
    }
    set exit [last_exit $kept_times $kept_values \
        [expr {$final - $half}] [expr {$final + $half}]]
    return [expr {max(0.0, $exit - $t_step)}]
}

# Settling after t_step of the per-period means, on the periods that end by
# t_end, to within a relative band of a final value given
proc kdmeas::mean_settling {times values t_step t_end period final band} {
    CheckWave $times $values
    if {[lindex $times end] < $t_end * (1 - 1e-9)} {
        error "kdmeas: waveform ends at [lindex $times end] s, before $t_end s"
    }
    set kept_times {}
    set kept_means {}
    foreach {t mean} [cycle_means $times $values 0 $period] {
        if {$t <= $t_end * (1 + 1e-9)} {
            lappend kept_times $t
            lappend kept_means $mean
        }
    }
    return [settle_time $kept_times $kept_means $t_step $final $band]
}

# The end time of a run that must end at t_end, to a part in 1e9, or an error
# that names the run (what)
proc kdmeas::run_end {times t_end what} {
    set last [lindex $times end]
    if {![string is double -strict $last] || abs($last - $t_end) > 1e-9 * abs($t_end)} {
        error "$what ends at $last s, not $t_end s"
    }
    return $last
}

# the largest of a list
proc kdmeas::worst {values} {
    return [Pick $values 1]
}

# the smallest of a list
proc kdmeas::least {values} {
    return [Pick $values -1]
}

proc kdmeas::Pick {values direction} {
    if {![llength $values]} {
        error "kdmeas: nothing to choose from"
    }
    set result [lindex $values 0]
    foreach v $values {
        if {![string is double -strict $v]} {
            error "kdmeas: '$v' is not a number"
        }
        if {$direction * ($v - $result) > 0} {
            set result $v
        }
    }
    return $result
}

# a loop-gain table of the stability deck: {freqs mags phases}, the arguments
# of phase_margin
proc kdmeas::read_loop {path} {
    set table [read_table $path]
    return [list [column $table frequency] [column $table loop_mag] [column $table loop_phase]]
}

# unity crossing of a loop gain, |T| falling through 1, interpolated on log
# frequency: {frequency margin_deg}. The phase is taken as given (continuous),
# shifted by 360 deg where it starts above 90 deg.
proc kdmeas::phase_margin {freqs mags phases} {
    set count [llength $freqs]
    if {$count < 2 || [llength $mags] != $count || [llength $phases] != $count} {
        error "kdmeas: loop gain needs equal frequency, magnitude and phase lists"
    }
    foreach f $freqs m $mags p $phases {
        if {![string is double -strict $f] || ![string is double -strict $m] || ![string is double -strict $p] || $f <= 0 || $m <= 0} {
            error "kdmeas: loop gain sample '$f $m $p' is not usable"
        }
    }
    if {[lindex $mags 0] <= 1} {
        error "kdmeas: loop gain is below unity at the lowest frequency"
    }
    set shift [expr {[lindex $phases 0] > 90 ? -360.0 : 0.0}]
    for {set k 0} {$k < $count - 1} {incr k} {
        set m0 [lindex $mags $k]
        set m1 [lindex $mags $k+1]
        if {$m0 >= 1 && $m1 < 1} {
            set x [expr {log($m0) / (log($m0) - log($m1))}]
            set f0 [lindex $freqs $k]
            set f1 [lindex $freqs $k+1]
            set p0 [lindex $phases $k]
            set p1 [lindex $phases $k+1]
            set crossing [expr {$f0 * ($f1 / $f0) ** $x}]
            set margin [expr {180.0 + $shift + $p0 + $x * ($p1 - $p0)}]
            if {$margin > 180 || $margin < -180} {
                error "kdmeas: phase at the crossing gives a margin of $margin deg, outside -180 to 180"
            }
            return [list $crossing $margin]
        }
    }
    error "kdmeas: loop gain never falls through unity"
}

# ngspice "print all" of a noise plot with per-device parts: dict gain_peak,
# total (output density) and devices (device path to its output density).
# A name that extends another by "_" is a part of that device and is left out.
proc kdmeas::read_noise_parts {path} {
    set text [read_text $path "noise parts"]

    set values [dict create]
    set row 0
    foreach line [split $text \n] {
        incr row
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^(.+?) = (\S+)$} [string trim $line] - name value] || ![string is double -strict $value]} {
            error "kdmeas: $path line $row is not 'name = number'"
        }
        dict set values $name $value
    }
    foreach name {gain_peak onoise_spectrum} {
        if {![dict exists $values $name]} {
            error "kdmeas: $path has no $name"
        }
    }

    set names [lsort [lmap name [dict keys $values] {
        expr {[string match onoise_n.* $name] ? $name : [continue]}
    }]]
    set devices [dict create]
    set sum 0.0
    set previous ""
    foreach name $names {
        if {$previous ne "" && [string match "${previous}_*" $name]} {
            continue
        }
        set previous $name
        set density [dict get $values $name]
        set device [join [lrange [split [string range $name 9 end] .] 0 end-1] .]
        dict set devices $device $density
        set sum [expr {$sum + $density ** 2}]
    }
    set total [dict get $values onoise_spectrum]
    if {![dict size $devices] || abs(sqrt($sum) / $total - 1) > 0.01} {
        error "kdmeas: device parts in $path add up to [expr {sqrt($sum)}] V/rtHz, not $total"
    }
    return [dict create gain_peak [dict get $values gain_peak] total $total devices $devices]
}

# Phase error of a demodulator from the readings of an in-phase and a
# quadrature imbalance of the same size: {angle_deg rejection_db}
proc kdmeas::quadrature {in_phase quadrature} {
    foreach value [list $in_phase $quadrature] {
        if {![string is double -strict $value]} {
            error "kdmeas: reading '$value' is not a number"
        }
    }
    if {$in_phase == 0} {
        error "kdmeas: no in-phase reading"
    }
    set angle [expr {atan2($quadrature, $in_phase) * 180 / acos(-1)}]
    if {$quadrature == 0} {
        set rejection Inf
    } else {
        set rejection [expr {-20 * log10(abs(double($quadrature) / $in_phase))}]
    }
    return [list $angle $rejection]
}

# the index of the angle nearest a target; the lower index on a tie
proc kdmeas::nearest {angles target} {
    if {![llength $angles]} {
        error "kdmeas: no angles to choose from"
    }
    set best -1
    set index 0
    foreach angle $angles {
        if {![string is double -strict $angle]} {
            error "kdmeas: angle '$angle' is not a number"
        }
        set distance [expr {abs($angle - $target)}]
        if {$best < 0 || $distance < $best_distance} {
            set best $index
            set best_distance $distance
        }
        incr index
    }
    return $best
}
