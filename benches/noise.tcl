# noise post: the filter's share of the input-referred noise
lappend auto_path [file join [pwd] lib]
package require kdmeas

set parts [kdmeas::read_noise_parts [file join $env(SIGNOFF_DIR) noise_parts]]
set gain [dict get $parts gain_peak]
set filter 0.0
set rest 0.0
set count 0
dict for {device density} [dict get $parts devices] {
    if {[string match xdut.xlpf.* $device]} {
        set filter [expr {$filter + $density ** 2}]
        incr count
    } else {
        set rest [expr {$rest + $density ** 2}]
    }
}
if {$count == 0} {
    error "noise: no device of the filter in the noise parts"
}
puts [format "filter_share_nv = %.3f" [expr {1e9 * sqrt($filter) / $gain}]]
puts [format "front_share_nv = %.3f" [expr {1e9 * sqrt($rest) / $gain}]]
puts [format "parts_total_nv = %.3f" [expr {1e9 * sqrt($filter + $rest) / $gain}]]
