# command benches: decks written into the run folder with the corner's header
# and cells, and ngspice on them
lappend auto_path [file join [pwd] lib]
package require kdmeas
package require kdfit

set root [pwd]
set dir $env(SIGNOFF_DIR)
set header $env(SIGNOFF_HEADER)
set netlist $env(SIGNOFF_NETLIST)

# a bench deck with the corner's header and cells after its title; each pair
# in edits is a string of the deck and its replacement
proc prepare {name target extra {edits {}} {head {}}} {
    global root dir header netlist
    if {$head eq ""} {
        set head $header
    }
    kdfit::write_deck [file join $root $name] [file join $dir $target.sp] \
        [concat [list ".include $head" ".include $netlist"] $extra] $edits
}

# ngspice in the run folder; a failed run stops the bench
proc simulate {target {names {}}} {
    global dir
    set log [file join $dir $target.log]
    if {[catch {exec ngspice -b [file join $dir $target.sp] >& $log} message]} {
        error "ngspice failed on $target, see $log"
    }
    return [kdfit::read_values $log $names]
}

# a bench's post script on the run folder, from the project's root as signoff
# runs it; its figures are left in target.log
proc post {script target} {
    global root dir
    set log [file join $dir $target.log]
    set here [pwd]
    cd $root
    set failed [catch {exec env SIGNOFF_DIR=$dir tclsh [file join benches $script] > $log 2>@1}]
    cd $here
    if {$failed} {
        error "$script failed on the run folder, see $log"
    }
    return $log
}
