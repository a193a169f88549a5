# kdrec: measurements for the long records on the behavioural model

package require Tcl 8.6
package require kdmeas
package require kdfit
package provide kdrec 1.0

namespace eval kdrec {
    namespace export corners line_residuals tone fft psd band_rms integrate block_mean
}

proc kdrec::CheckNumbers {values what} {
    foreach value $values {
        if {![kdfit::is_number $value]} {
            error "kdrec: $what '$value' is not a number"
        }
    }
}

# supply and temperature of each [[corner]] of a limits file: dict name {vdd temp}
proc kdrec::corners {path} {
    set text [kdmeas::read_text $path "limits file"]

    set result [dict create]
    set table ""
    set row 0
    foreach line [concat [split $text \n] {{[end]}}] {
        incr row
        set line [string trim [regsub {#.*$} $line ""]]
        if {[string match {\[*} $line]} {
            if {$table eq {[[corner]]}} {
                foreach key {name vdd temp} {
                    if {![dict exists $current $key]} {
                        error "kdrec: $path: the corner from line $start has no $key"
                    }
                }
                foreach key {vdd temp} {
                    if {![kdfit::is_number [dict get $current $key]]} {
                        error "kdrec: $path: $key of corner [dict get $current name] is\
                            '[dict get $current $key]', not a number"
                    }
                }
                dict set result [dict get $current name] \
                    [dict create vdd [dict get $current vdd] temp [dict get $current temp]]
            }
            set table $line
            set current [dict create]
            set start $row
        } elseif {$table eq {[[corner]]} && [regexp {^(\w+)\s*=\s*(.+)$} $line -> key value]} {
            dict set current $key [string trim $value \"]
        }
    }
    if {![dict size $result]} {
        error "kdrec: $path holds no corner"
    }
    return $result
}

# Line fitted over |x| <= limit, residuals of every point in percent of
# slope times full_scale: dict gain intercept residuals worst_fit worst_all,
# where a worst is the residual of largest size with its sign.
proc kdrec::line_residuals {xs ys limit full_scale} {
    if {[llength $xs] != [llength $ys]} {
        error "kdrec: [llength $xs] inputs against [llength $ys] readings"
    }
    CheckNumbers [concat $xs $ys [list $limit $full_scale]] value
    set inner_x {}
    set inner_y {}
    foreach x $xs y $ys {
        if {abs($x) <= $limit * (1 + 1e-9)} {
            lappend inner_x $x
            lappend inner_y $y
        }
    }
    set fit [kdmeas::linfit $inner_x $inner_y]
    set slope [dict get $fit slope]
    set intercept [dict get $fit intercept]
    set span [expr {abs($slope * $full_scale)}]
    if {$span == 0} {
        error "kdrec: zero slope, no full-scale reading"
    }
    set residuals [lmap x $xs y $ys {
        expr {100.0 * ($y - $slope * $x - $intercept) / $span}
    }]
    set inner [lmap x $xs r $residuals {
        expr {abs($x) <= $limit * (1 + 1e-9) ? $r : [continue]}
    }]
    return [dict create gain $slope intercept $intercept residuals $residuals \
        worst_fit [kdfit::largest $inner] worst_all [kdfit::largest $residuals]]
}

# Amplitude and phase of one frequency over a window of whole periods of it
# that starts and ends on samples, by trapezoidal projection: dict amplitude
# (peak; the signed mean at freq 0) and phase_deg (of a cosine)
proc kdrec::tone {times values t0 t1 freq} {
    if {[llength $times] != [llength $values]} {
        error "kdrec: [llength $times] times against [llength $values] values"
    }
    CheckNumbers [list $t0 $t1 $freq] "window or frequency"
    if {$t1 <= $t0 || $freq < 0} {
        error "kdrec: window $t0 to $t1 or frequency $freq is not usable"
    }
    set periods [expr {($t1 - $t0) * $freq}]
    if {abs($periods - round($periods)) > 1e-6 * max(1.0, $periods)} {
        error "kdrec: the window holds $periods periods of $freq Hz, not whole ones"
    }
    set tolerance [expr {1e-6 * ($t1 - $t0)}]
    set inside {}
    set t_prev -Inf
    foreach t $times v $values {
        if {![kdfit::is_number $t] || ![kdfit::is_number $v]} {
            error "kdrec: sample '$t $v' is not a number"
        }
        if {$t < $t_prev} {
            error "kdrec: time axis is not ascending at $t"
        }
        set t_prev $t
        if {$t >= $t0 - $tolerance && $t <= $t1 + $tolerance} {
            lappend inside $t $v
        }
    }
    if {[llength $inside] < 6 || abs([lindex $inside 0] - $t0) > $tolerance \
            || abs([lindex $inside end-1] - $t1) > $tolerance} {
        error "kdrec: the window $t0 to $t1 does not start and end on samples"
    }

    set w [expr {2.0 * acos(-1) * $freq}]
    set re 0.0
    set im 0.0
    lassign $inside t_a v_a
    set c_a [expr {$v_a * cos($w * $t_a)}]
    set s_a [expr {$v_a * sin($w * $t_a)}]
    foreach {t v} [lrange $inside 2 end] {
        set c [expr {$v * cos($w * $t)}]
        set s [expr {$v * sin($w * $t)}]
        set re [expr {$re + 0.5 * ($c + $c_a) * ($t - $t_a)}]
        set im [expr {$im + 0.5 * ($s + $s_a) * ($t - $t_a)}]
        set t_a $t
        set c_a $c
        set s_a $s
    }
    set length [expr {$t_a - [lindex $inside 0]}]
    if {$freq == 0} {
        return [dict create amplitude [expr {$re / $length}] phase_deg 0.0]
    }
    set re [expr {2.0 * $re / $length}]
    set im [expr {-2.0 * $im / $length}]
    return [dict create amplitude [expr {hypot($re, $im)}] \
        phase_deg [expr {atan2($im, $re) * 180.0 / acos(-1)}]]
}

# radix-2 FFT of a real sequence: {re im}, X_k = sum x_n exp(-2 pi j k n / N)
proc kdrec::fft {values} {
    set count [llength $values]
    if {$count < 2 || ($count & ($count - 1)) != 0} {
        error "kdrec: an FFT needs a power of two of samples, not $count"
    }
    CheckNumbers $values sample
    set bits [expr {int(round(log($count) / log(2)))}]

    # bit-reversed order
    set re [lrepeat $count 0.0]
    set im [lrepeat $count 0.0]
    for {set i 0} {$i < $count} {incr i} {
        set j 0
        set k $i
        for {set b 0} {$b < $bits} {incr b} {
            set j [expr {($j << 1) | ($k & 1)}]
            set k [expr {$k >> 1}]
        }
        lset re $j [expr {double([lindex $values $i])}]
    }

    set pi [expr {acos(-1)}]
    for {set size 2} {$size <= $count} {set size [expr {$size * 2}]} {
        set half [expr {$size / 2}]
        for {set m 0} {$m < $half} {incr m} {
            set wr [expr {cos(-2.0 * $pi * $m / $size)}]
            set wi [expr {sin(-2.0 * $pi * $m / $size)}]
            for {set a $m} {$a < $count} {incr a $size} {
                set b [expr {$a + $half}]
                set br [lindex $re $b]
                set bi [lindex $im $b]
                set tr [expr {$wr * $br - $wi * $bi}]
                set ti [expr {$wr * $bi + $wi * $br}]
                set ar [lindex $re $a]
                set ai [lindex $im $a]
                lset re $b [expr {$ar - $tr}]
                lset im $b [expr {$ai - $ti}]
                lset re $a [expr {$ar + $tr}]
                lset im $a [expr {$ai + $ti}]
            }
        }
    }
    return [list $re $im]
}

# One-sided power spectral density (V^2/Hz) of equally spaced samples, mean
# removed, Hann window: dict freqs psd, bins 0 to N/2. Bins 0 and 1 carry the
# removed mean and are not noise.
proc kdrec::psd {values dt} {
    CheckNumbers [list $dt] "sample time"
    if {$dt <= 0} {
        error "kdrec: sample time $dt is not positive"
    }
    set count [llength $values]
    if {$count < 8} {
        error "kdrec: a spectrum needs eight or more samples, not $count"
    }
    CheckNumbers $values sample
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set pi [expr {acos(-1)}]
    set power 0.0
    set windowed {}
    set n 0
    foreach v $values {
        set w [expr {0.5 - 0.5 * cos(2.0 * $pi * $n / $count)}]
        set power [expr {$power + $w * $w}]
        lappend windowed [expr {$w * ($v - $mean)}]
        incr n
    }
    lassign [fft $windowed] re im
    set scale [expr {2.0 * $dt / $power}]
    set freqs {}
    set psd {}
    for {set k 0} {$k <= $count / 2} {incr k} {
        set p [expr {$scale * ([lindex $re $k] ** 2 + [lindex $im $k] ** 2)}]
        if {$k == 0 || $k == $count / 2} {
            set p [expr {$p / 2.0}]
        }
        lappend freqs [expr {$k / ($count * $dt)}]
        lappend psd $p
    }
    return [dict create freqs $freqs psd $psd]
}

# rms over [f_lo, f_hi] of a one-sided density on equally spaced bins, each
# bin standing for its frequency +- half a spacing; edge bins count in part
proc kdrec::band_rms {freqs psd f_lo f_hi} {
    set count [llength $freqs]
    if {$count < 2 || $count != [llength $psd]} {
        error "kdrec: a band needs equal frequency and density lists of two or more bins"
    }
    CheckNumbers [concat $freqs $psd [list $f_lo $f_hi]] "bin or band edge"
    set df [expr {[lindex $freqs 1] - [lindex $freqs 0]}]
    if {$df <= 0} {
        error "kdrec: frequencies are not ascending"
    }
    foreach a [lrange $freqs 0 end-1] b [lrange $freqs 1 end] {
        if {abs($b - $a - $df) > 1e-6 * $df} {
            error "kdrec: bins are not equally spaced at $b Hz"
        }
    }
    if {$f_hi <= $f_lo} {
        error "kdrec: band $f_lo to $f_hi Hz is empty"
    }
    if {$f_lo < [lindex $freqs 0] - 0.5 * $df - 1e-9 * $df || $f_hi > [lindex $freqs end] + 0.5 * $df + 1e-9 * $df} {
        error "kdrec: band $f_lo to $f_hi Hz lies outside the bins"
    }
    set sum 0.0
    foreach f $freqs p $psd {
        if {$p < 0} {
            error "kdrec: negative density $p at $f Hz"
        }
        set low [expr {max($f - 0.5 * $df, $f_lo)}]
        set high [expr {min($f + 0.5 * $df, $f_hi)}]
        if {$high > $low} {
            set sum [expr {$sum + $p * ($high - $low)}]
        }
    }
    return [expr {sqrt($sum)}]
}

# trapezoidal integral of y over ascending x
proc kdrec::integrate {xs ys} {
    if {[llength $xs] < 2 || [llength $xs] != [llength $ys]} {
        error "kdrec: an integral needs equal lists of two or more points"
    }
    CheckNumbers [concat $xs $ys] point
    set sum 0.0
    foreach x0 [lrange $xs 0 end-1] x1 [lrange $xs 1 end] y0 [lrange $ys 0 end-1] y1 [lrange $ys 1 end] {
        if {$x1 <= $x0} {
            error "kdrec: x is not ascending at $x1"
        }
        set sum [expr {$sum + 0.5 * ($y0 + $y1) * ($x1 - $x0)}]
    }
    return $sum
}

# means of consecutive blocks of n samples; the count must be whole blocks
proc kdrec::block_mean {values n} {
    if {![string is integer -strict $n] || $n < 1} {
        error "kdrec: block length '$n' is not a positive integer"
    }
    set count [llength $values]
    if {$count == 0 || $count % $n != 0} {
        error "kdrec: $count samples are not whole blocks of $n"
    }
    CheckNumbers $values sample
    set result {}
    for {set i 0} {$i < $count} {incr i $n} {
        lappend result [expr {[tcl::mathop::+ {*}[lrange $values $i [expr {$i + $n - 1}]]] / double($n)}]
    }
    return $result
}
