# shared by the record scripts, which run from the repository's top
lappend auto_path [file join [pwd] lib]
package require kdmeas
package require kdfit
package require kdrec

set root [pwd]
set corner_settings [kdrec::corners signoff/kindemod.limits.toml]

set period 20e-6
set full_scale {hi 0.005 lo 0.02 x 0.00125}

# the model's card at a corner, from make model-params
proc card {corner} {
    set path [file join $::root build model $corner.spice]
    if {![file readable $path]} {
        error "records: no model card at $path, run make model-params first"
    }
    return $path
}

# one parameter of the model's card at a corner
proc card_value {corner name} {
    set text [kdmeas::read_text [card $corner] "model card"]
    if {![regexp "\\m$name=(\\S+)" $text -> value] || ![kdfit::is_number $value]} {
        error "records: no number $name in [card $corner]"
    }
    return $value
}

# A corner's deck header: the kit's libraries from the header signoff wrote for
# the model bench, supply and temperature from signoff/kindemod.limits.toml
# (the header must agree), and the project's options, as signoff runs.
proc header {corner} {
    if {![dict exists $::corner_settings $corner]} {
        error "records: no corner $corner in signoff/kindemod.limits.toml"
    }
    set vdd [dict get $::corner_settings $corner vdd]
    set temp [dict get $::corner_settings $corner temp]
    set path [file join $::root build model params $corner spec model $corner header.spice]
    if {![file readable $path]} {
        error "records: no header at $path, run make model-params first"
    }
    set lines [split [kdmeas::read_text $path header] \n]

    set result {}
    set seen {}
    foreach line $lines {
        if {[regexp {^\.(lib|include)\s} $line]} {
            lappend result $line
        } elseif {[regexp {^\.temp\s+(\S+)$} $line -> value]} {
            lappend seen temp $value
        } elseif {[regexp {^\.param\s+vdd=(\S+)$} $line -> value]} {
            lappend seen vdd $value
        }
    }
    if {![llength $result]} {
        error "records: $path has no .lib or .include line"
    }
    foreach {key value} [list temp $temp vdd $vdd] {
        if {![dict exists $seen $key] || [dict get $seen $key] != $value} {
            error "records: $path gives $key '[expr {[dict exists $seen $key] ? [dict get $seen $key] : {none}}]',\
                the limits $value"
        }
    }
    lappend result ".option reltol=1e-4 rshunt=1e12" ".temp $temp" ".param vdd=$vdd"
    return $result
}

# Writes dir/target.sp from a deck of records/: its title, the corner's header,
# the extra lines, then its body with each @KEY@ of subs replaced
proc deck {name dir target corner extra subs} {
    kdfit::write_deck [file join $::root records $name] [file join $dir $target.sp] \
        [concat [header $corner] $extra] $subs
}

# ngspice on dir/target.sp with the corner's init (the kit's OSDI devices and
# the model); a failed run is an error that names its log
proc simulate {dir target corner} {
    set init [file join $::root build model params $corner spice]
    if {![file readable [file join $init .spiceinit]]} {
        error "records: no ngspice init in $init, run make model-params first"
    }
    set here [pwd]
    cd $dir
    set failed [catch {exec env SPICE_USERINIT_DIR=$init ngspice -b $target.sp >& $target.log}]
    cd $here
    if {$failed} {
        error "records: ngspice failed on $target, see [file join $dir $target.log]"
    }
}

# Runs body for a run folder; a failure leaves its message in dir/failed.txt,
# which the record's report quotes, and stops the script
proc guarded {dir body} {
    file mkdir $dir
    file delete [file join $dir failed.txt]
    if {[catch {uplevel 1 $body} message]} {
        write_text [file join $dir failed.txt] [list $message]
        error $message
    }
    return $message
}

# the failure a run folder holds, or the given message
proc failure {dir message} {
    set path [file join $dir failed.txt]
    if {[file readable $path]} {
        set message [string trim [kdmeas::read_text $path failure]]
    }
    return $message
}

# the first line of a record
proc run_line {target} {
    set commit [exec git rev-parse --short HEAD]
    if {[catch {exec git diff --quiet HEAD}]} {
        append commit " with uncommitted changes"
    }
    return "Run: commit $commit, [clock format [clock seconds] -format %Y-%m-%d -gmt 1], make $target"
}

proc write_text {path lines} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# a record's lines, its failures listed after them under FAILED:
proc with_failures {lines failures} {
    if {[llength $failures]} {
        lappend lines "" "FAILED:"
        foreach failure $failures {
            lappend lines "  $failure"
        }
    }
    return $lines
}

# a record with failures fails its make target, once its text and plot are written
proc fail_on {record failures} {
    if {[llength $failures]} {
        error "$record: [llength $failures] failures, written to doc/records/$record.txt:\n[join $failures \n]"
    }
}

proc gnuplot {script} {
    exec gnuplot << $script
}

# ---- staircases of imbalance on the model, for the linearity record and the noise record's gain

# Each point holds 10 filter time constants in whole carrier cycles, the first
# twice that. A staircase of equal steps lags by the same amount at every point,
# which goes into the fitted offset; 10 tau leave 5e-6 FS of it.
proc timing {corner} {
    set hold [expr {ceil(10.0 * [card_value $corner tau] / $::period) * $::period}]
    return [list $hold [expr {2.0 * $hold}]]
}

# the staircase over fractions of FS: list of times and ratios, and the end of each hold
proc staircase {fractions fs hold lead} {
    set pwl {}
    set ends {}
    set t $lead
    set index 0
    foreach fraction $fractions {
        set d [expr {$fraction * $fs}]
        if {$index == 0} {
            lappend pwl "+ 0 $d"
        } else {
            lappend pwl [format "+ %.9g %.9g" [expr {$t - $hold + 1e-6}] $d]
        }
        lappend pwl [format "+ %.9g %.9g" $t $d]
        lappend ends $t
        set t [expr {$t + $hold}]
        incr index
    }
    return [list [join $pwl \n] $ends]
}

# one run: a corner and range, max step tmax; it stops 2 us after the last
# hold, so that no rounding puts the last window beyond the samples
proc run_stairs {corner range dir fractions tmax} {
    lassign [timing $corner] hold lead
    set fs [dict get $::full_scale $range]
    lassign [staircase $fractions $fs $hold $lead] pwl ends
    file mkdir $dir
    set pins [dict get {hi {1 0 0} lo {0 0 0} x {1 1 1}} $range]
    deck linearity.sp $dir linearity $corner {} [list @CARD@ [card $corner] \
        @RNG@ [lindex $pins 0] @RNG1@ [lindex $pins 1] @RNG0@ [lindex $pins 2] \
        @PWL@ $pwl @TSTOP@ [expr {[lindex $ends end] + 2e-6}] @TMAX@ $tmax]
    simulate $dir linearity $corner
    return $ends
}

# readings of a run: the mean of the last 10 carrier cycles of each hold
proc readings {dir ends} {
    set table [kdmeas::read_table [file join $dir reading.dat]]
    set times [kdmeas::column $table time]
    set values [kdmeas::column $table reading]
    set result {}
    foreach end $ends {
        set first [lsearch -sorted -real -bisect $times [expr {$end - 11 * $::period}]]
        set last [expr {[lsearch -sorted -real -bisect $times $end] + 1}]
        if {$first < 0} {
            error "linearity: no samples before [expr {$end - 11 * $::period}] s in $dir"
        }
        lappend result [kdmeas::cycle_average [lrange $times $first $last] \
            [lrange $values $first $last] $end $::period 10]
    }
    return $result
}
