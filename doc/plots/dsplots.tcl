# dsplots: figures and waveforms for the datasheet plots, read from signoff run folders

package require Tcl 8.6
lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] lib]
package require kdmeas
package require kdfit

namespace eval dsplots {
    namespace export corner_rows startup_marks wave caption

    # the startup bench's supply ramps, 0 to VDD in these times (s)
    variable ramps {fast 1e-6 slow 1e-3}
}

# span (demod bench) and gain (model bench) of both ranges, one row per corner:
# corner span_hi span_lo gain_hi gain_model_hi gain_lo gain_model_lo
proc dsplots::corner_rows {demod_root model_root corners} {
    if {![llength $corners]} {
        error "dsplots: no corners given"
    }
    set rows {}
    foreach corner $corners {
        set spans [kdfit::read_values [file join $demod_root $corner spec demod $corner post.log] \
            {span_hi_v span_lo_v}]
        set gains [kdfit::read_values [file join $model_root $corner spec model $corner command.log] \
            {gain_hi gain_model_hi gain_lo gain_model_lo}]
        lappend rows [list $corner {*}[dict values $spans] {*}[dict values $gains]]
    }
    return $rows
}

# end of the start-up time of each ramp, from the bench's post log:
# name -> dict ramp, time_us, settled, end (s from the start of the ramp)
proc dsplots::startup_marks {path} {
    variable ramps
    set names {}
    dict for {name ramp} $ramps {
        lappend names t_${name}_us settled_$name
    }
    set figures [kdfit::read_values $path $names]

    set result [dict create]
    dict for {name ramp} $ramps {
        set time_us [dict get $figures t_${name}_us]
        set settled [dict get $figures settled_$name]
        if {$settled != 0 && $settled != 1} {
            error "dsplots: settled_$name in $path is $settled, not 0 or 1"
        }
        if {$time_us < 0} {
            error "dsplots: t_${name}_us in $path is negative"
        }
        dict set result $name [dict create ramp $ramp time_us $time_us settled [expr {int($settled)}] \
            end [expr {$ramp + $time_us * 1e-6}]]
    }
    return $result
}

# a waveform table with the columns asked for, time first
proc dsplots::wave {path names} {
    set table [kdmeas::read_table $path]
    set result [dict create time [kdmeas::column $table time]]
    foreach name $names {
        dict set result $name [kdmeas::column $table $name]
    }
    return $result
}

# a caption broken into gnuplot lines of at most width characters
proc dsplots::caption {text width} {
    set lines [lmap {- line} [regexp -all -inline "(\\S.{0,[expr {$width - 1}]})(?:\\s+|\$)" $text] {
        set line
    }]
    return [join $lines {\n}]
}
