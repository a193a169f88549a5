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

cleanupTests
