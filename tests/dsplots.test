package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root doc plots dsplots.tcl]

set cases [file join $root tests cases]

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

# run folders laid out as signoff sim leaves them, one case log per corner
proc run_folders {name pairs} {
    set demod_root [makeDirectory ${name}_demod]
    set model_root [makeDirectory ${name}_model]
    foreach {corner demod model} $pairs {
        if {$demod ne ""} {
            set folder [file join $demod_root $corner spec demod $corner]
            file mkdir $folder
            file copy -force [file join $::cases $demod] [file join $folder post.log]
        }
        if {$model ne ""} {
            set folder [file join $model_root $corner spec model $corner]
            file mkdir $folder
            file copy -force [file join $::cases $model] [file join $folder command.log]
        }
    }
    return [list $demod_root $model_root]
}

# corner rows

test corner_rows-1 {spans and gains per corner, columns in place} -body {
    lassign [run_folders rows1 {
        tt dsplots_demod_tt.log dsplots_model_tt.log
        ss_hot dsplots_demod_ss_hot.log dsplots_model_ss_hot.log
    }] demod model
    dsplots::corner_rows $demod $model {tt ss_hot}
} -result {{tt 1.08485 0.27190 144.6653 144.9720 36.2575 36.2929} {ss_hot -0.66750 2.01038 89.0155 -91.3147 22.3489 11.1900}}

test corner_rows-2 {rows follow the corners as given} -body {
    lassign [run_folders rows2 {
        tt dsplots_demod_tt.log dsplots_model_tt.log
        ss_hot dsplots_demod_ss_hot.log dsplots_model_ss_hot.log
    }] demod model
    lmap row [dsplots::corner_rows $demod $model {ss_hot tt}] {lrange $row 0 1}
} -result {{ss_hot -0.66750} {tt 1.08485}}

test corner_rows-3 {a corner without a demod run fails} -body {
    lassign [run_folders rows3 {
        tt dsplots_demod_tt.log dsplots_model_tt.log
        ss_hot {} dsplots_model_ss_hot.log
    }] demod model
    dsplots::corner_rows $demod $model {tt ss_hot}
} -returnCodes error -match glob -result {kdmeas: no log at *ss_hot*post.log}

test corner_rows-4 {a corner without a model run fails} -body {
    lassign [run_folders rows4 {
        tt dsplots_demod_tt.log {}
    }] demod model
    dsplots::corner_rows $demod $model {tt}
} -returnCodes error -match glob -result {kdmeas: no log at *tt*command.log}

test corner_rows-5 {a model log without a gain fails} -body {
    lassign [run_folders rows5 {
        tt dsplots_demod_tt.log dsplots_model_nolo.log
    }] demod model
    dsplots::corner_rows $demod $model {tt}
} -returnCodes error -match glob -result {*has no value of gain_lo}

test corner_rows-6 {no corners fails} -body {
    dsplots::corner_rows [temporaryDirectory] [temporaryDirectory] {}
} -returnCodes error -result {dsplots: no corners given}

# start-up marks

test startup_marks-1 {end of each start-up time after its ramp} -body {
    set marks [dsplots::startup_marks [file join $cases dsplots_startup_post.log]]
    set fast [dict get $marks fast]
    set slow [dict get $marks slow]
    list [dict get $fast ramp] [dict get $fast settled] [near [dict get $fast end] 4.954e-6 1e-15] \
        [dict get $slow ramp] [dict get $slow time_us] [near [dict get $slow end] 1.0125e-3 1e-15]
} -result {1e-6 1 1 1e-3 12.500 1}

test startup_marks-2 {an unsettled ramp is kept and flagged} -body {
    set marks [dsplots::startup_marks [file join $cases dsplots_startup_unsettled.log]]
    list [dict get $marks fast settled] [near [dict get $marks fast end] 1e-6 1e-15] \
        [dict get $marks slow settled] [near [dict get $marks slow end] 1.06e-3 1e-15]
} -result {1 1 0 1}

test startup_marks-3 {a settled flag other than 0 or 1 fails} -body {
    dsplots::startup_marks [file join $cases dsplots_startup_flag.log]
} -returnCodes error -match glob -result {*settled_fast*is 2, not 0 or 1}

test startup_marks-4 {a negative start-up time fails} -body {
    dsplots::startup_marks [file join $cases dsplots_startup_negative.log]
} -returnCodes error -match glob -result {*t_fast_us*negative}

test startup_marks-5 {a demod log is not a start-up log} -body {
    dsplots::startup_marks [file join $cases dsplots_demod_tt.log]
} -returnCodes error -match glob -result {*has no value of t_fast_us}

# waveforms

test wave-1 {columns asked for, time first} -body {
    set wave [dsplots::wave [file join $cases dsplots_wave.dat] {istart ib}]
    list [dict keys $wave] [lindex [dict get $wave ib] end] [lindex [dict get $wave istart] end]
} -result {{time istart ib} 1.0245000000e-05 -3.8600000000e-07}

test wave-2 {missing column fails} -body {
    dsplots::wave [file join $cases dsplots_wave_noib.dat] {supply ib istart}
} -returnCodes error -match glob -result {kdmeas: no column 'ib'*}

test wave-3 {garbled number fails} -body {
    dsplots::wave [file join $cases dsplots_wave_garbled.dat] {ib}
} -returnCodes error -match glob -result {*'1.02450O0000e-05' is not a number}

test wave-4 {missing table fails} -body {
    dsplots::wave [file join $cases dsplots_no_such.dat] {ib}
} -returnCodes error -match glob -result {kdmeas: no table at *}

# captions

test caption-1 {lines within the width, every word kept} -body {
    set text "commit 630284e with uncommitted changes, make datasheet-plots: signoff sim signoff/kindemod.toml demod"
    set lines [split [string map {\\n \n} [dsplots::caption $text 40]] \n]
    list [llength $lines] [expr {[tcl::mathfunc::max {*}[lmap line $lines {string length $line}]] <= 40}] \
        [expr {[join $lines " "] eq $text}]
} -result {3 1 1}

# plot scripts stop before gnuplot on missing runs

test plot_corners-1 {a missing demod run fails} -body {
    lassign [run_folders plot1 {tt {} dsplots_model_tt.log}] demod model
    list [catch {
        exec tclsh [file join $root doc plot_corners.tcl] $demod $model tt \
            [file join [temporaryDirectory] corners.png] caption 2>@1
    } message] [string match "*no log at*post.log*" $message] \
        [file exists [file join [temporaryDirectory] corners.png]]
} -result {1 1 0}

test plot_startup-1 {a missing start-up run fails} -body {
    set empty [makeDirectory plot2]
    list [catch {
        exec tclsh [file join $root doc plot_startup.tcl] $empty $empty \
            [file join [temporaryDirectory] startup.png] caption 2>@1
    } message] [string match "*no log at*post.log*" $message] \
        [file exists [file join [temporaryDirectory] startup.png]]
} -result {1 1 0}

test plot_startup-2 {no caption is a usage error} -body {
    catch {exec tclsh [file join $root doc plot_startup.tcl] a b c.png 2>@1} - options
    lindex [dict get $options -errorcode] end
} -result 2

cleanupTests
