package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set models [file join $pdk ihp-sg13g2 libs.tech ngspice]

# a scratch run folder with the kit's OSDI models and model path
proc kit_run {deck} {
    set dir [makeDirectory kit_run]
    set init [open [file join $dir .spiceinit] w]
    puts $init "set num_threads=1"
    puts $init "setcs sourcepath = ( \$sourcepath $::models/models )"
    foreach model {psp103 r3_cmc} {
        puts $init "osdi $::models/osdi/$model.osdi"
    }
    close $init
    set status [catch {
        exec sh -c "cd [list $dir] && ngspice -b [list [file join $::root tests cases $deck]]" 2>@1
    } output]
    removeDirectory kit_run
    return [list $status $output]
}

test rhigh-1 {a 1 kohm rhigh arm makes 4.07 nV/rtHz of thermal noise at 27 C} -body {
    lassign [kit_run rhigh_noise.sp] status output
    if {![regexp -line {^density_nv = (\S+)} $output - density]} {
        return "no density printed: $output"
    }
    # the arm is about 0.98 kohm: sqrt(4 k T R) with its own R
    list $status [expr {abs($density - 4.07) < 0.08}]
} -result {0 1}

# "name = value" lines of a run's output
proc printed {output} {
    set values [dict create]
    foreach {- name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set values $name $value
    }
    return $values
}

test replica-1 {the bias replicas carry the currents of XM1, XMS3 and XMS1 through a start-up} -body {
    lassign [kit_run bias_replica.sp] status output
    set values [printed $output]
    foreach name {bias_end inject_max pullup_end bias_error pullup_error inject_error} {
        if {![dict exists $values $name]} {return "no $name printed: $output"}
    }
    dict with values {
        # 10.25 uA of bias, 0.39 uA of pull-up at tt; the injection into the
        # 1 kohm hold reaches about 150 uA
        list $status [expr {abs($bias_end - 10.25e-6) < 0.2e-6}] [expr {abs($pullup_end - 0.39e-6) < 0.05e-6}] \
            [expr {$inject_max > 50e-6}] [expr {$bias_error < 1e-9}] [expr {$pullup_error < 1e-10}] \
            [expr {$inject_error < 1e-9}]
    }
} -result {0 1 1 1 1 1 1}

test replica-2 {a replica on a node that is not ST reads no pull-up current, which the benches refuse} -body {
    lassign [kit_run bias_replica_astray.sp] status output
    if {![regexp -line {^pullup_na = (\S+)} $output - current]} {
        return "no current printed: $output"
    }
    list $status [expr {$current < 1.0}]
} -result {0 1}

cleanupTests
