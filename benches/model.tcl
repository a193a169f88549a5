# model: Verilog-A parameters from the block benches at this corner, then the
# model and the transistor channel through the same demodulation deck
lappend auto_path [file join [pwd] lib]
package require kdmeas
package require kdfit

set root [pwd]
set dir $env(SIGNOFF_DIR)
set header $env(SIGNOFF_HEADER)
set netlist $env(SIGNOFF_NETLIST)
set fc 50e3
set carrier 1.0

# a bench deck with the corner's header and cells after its title; each pair
# in edits is a string of the deck and its replacement
proc prepare {name target extra {edits {}}} {
    global root dir header netlist
    kdfit::write_deck [file join $root $name] [file join $dir $target.sp] \
        [concat [list ".include $header" ".include $netlist"] $extra] $edits
}

# ngspice in the run folder; a failed run stops the bench
proc simulate {target {names {}}} {
    global dir
    set log [file join $dir $target.log]
    if {[catch {exec ngspice -b [file join $dir $target.sp] >& $log} message]} {
        error "model: ngspice failed on $target, see $log"
    }
    return [kdfit::read_values $log $names]
}

cd $dir

# The comparison is a long transient, which an oscillating loop would never
# finish, so the loops' margins come first, from the stability deck.
prepare benches/stab.sp stab {}
simulate stab
set margins {}
foreach loop {stab_dm_1 stab_dm_0 stab_cm_1 stab_cm_0 stab_lpf} {
    set gain [kdmeas::read_loop [file join $dir $loop]]
    if {[catch {kdmeas::phase_margin {*}$gain} result]} {
        puts stderr "model: no phase margin of $loop ($result)"
        lappend margins none
    } else {
        lappend margins [lindex $result 1]
    }
}
set stable [expr {"none" ni $margins && [kdmeas::least $margins] > 0}]

# amplifier
prepare benches/model/amp.sp amp {}
set amp [simulate amp {idd vocm a0_1 rin_1 rf_1 a_re_1 a_im_1 a0_0 rf_0 a_re_0 a_im_0}]
foreach index {1 0} range {hi lo} {
    set pole [kdfit::amplifier [dict get $amp a0_$index] [dict get $amp a_re_$index] \
        [dict get $amp a_im_$index] $fc]
    set a0($range) [dict get $pole a0]
    set gbw($range) [dict get $pole gbw]
    set rf($range) [dict get $amp rf_$index]
}
set vocm [dict get $amp vocm]

# core at the amplifier's output common mode
set fractions {-1.1 -0.75 -0.375 0 0.375 0.75 1.1}
prepare benches/model/core.sp core [list ".param vxcm=$vocm"]
set core [simulate core {mean_1 mean_2 mean_3 mean_4 mean_5 mean_6 mean_7 vgcm}]
set amplitudes [lmap fraction $fractions {expr {$fraction * 0.2}}]
set means [lmap index {1 2 3 4 5 6 7} {dict get $core mean_$index}]
set multiplier [kdfit::multiplier $amplitudes $means $carrier]

# filter from the core's output common mode
prepare benches/model/filter.sp filter [list ".param vgcm=[dict get $core vgcm]"]
set filter [simulate filter {ref_ratio glpf tau rout rref out_max out_min}]

# the model card
set card [list ".model kdm kindemod" \
    rin=[dict get $amp rin_1] rf_hi=$rf(hi) rf_lo=$rf(lo) \
    a0_hi=$a0(hi) a0_lo=$a0(lo) gbw_hi=$gbw(hi) gbw_lo=$gbw(lo) vocm=$vocm \
    km=[dict get $multiplier km] k3=[dict get $multiplier k3] voff=[dict get $multiplier voff] \
    glpf=[dict get $filter glpf] tau=[dict get $filter tau] \
    out_min=[dict get $filter out_min] out_max=[dict get $filter out_max] \
    rout=[dict get $filter rout] ref_ratio=[dict get $filter ref_ratio] \
    rref=[dict get $filter rref] idd=[dict get $amp idd]]
set channel [open [file join $dir kindemod_model.spice] w]
puts $channel "* kindemod model parameters at $env(SIGNOFF_CORNER), written by benches/model.tcl"
puts $channel [join $card "\n+ "]
close $channel

# the fit
puts [format "a0_hi = %.1f" $a0(hi)]
puts [format "a0_lo = %.1f" $a0(lo)]
puts [format "gbw_hi_mhz = %.3f" [expr {$gbw(hi) / 1e6}]]
puts [format "gbw_lo_mhz = %.3f" [expr {$gbw(lo) / 1e6}]]
puts [format "rin_kohm = %.4f" [expr {[dict get $amp rin_1] / 1e3}]]
puts [format "rf_hi_kohm = %.4f" [expr {$rf(hi) / 1e3}]]
puts [format "rf_lo_kohm = %.4f" [expr {$rf(lo) / 1e3}]]
puts [format "km = %.5f" [dict get $multiplier km]]
puts [format "k3 = %.4f" [dict get $multiplier k3]]
puts [format "core_offset_mv = %.4f" [expr {1e3 * [dict get $multiplier voff]}]]
puts [format "glpf = %.4f" [dict get $filter glpf]]
puts [format "tau_ms = %.4f" [expr {1e3 * [dict get $filter tau]}]]
if {!$stable} {
    puts stderr "model: a loop of the channel has no phase margin ($margins deg),\
        so the model is not compared with the transistors and gain_err_pct is not printed"
    exit 0
}
puts [format "loop_margin_deg = %.2f" [kdmeas::least $margins]]

# the same demodulation on transistors and on the model
prepare benches/model/channel.sp channel_transistors [list \
    ".include netlist/pga.spice" ".include netlist/lpf.spice" ".include netlist/kindemod.spice" \
    ".subckt dut VDD VSS INP INN CARP CARN RANGE OUT REF" \
    "xk VDD VSS INP INN CARP CARN RANGE OUT REF kindemod" ".ends dut"]
# ngspice integrates the model's states at its largest step with an error of
# about (w h)^2 / 4 in the filter's mean (1.6% at 0.4 us), so the model runs at
# 0.02 us, where that error is 0.02%
prepare benches/model/channel.sp channel_model [list \
    ".include kindemod_model.spice" \
    ".subckt dut VDD VSS INP INN CARP CARN RANGE OUT REF" \
    "nk VDD VSS INP INN CARP CARN RANGE OUT REF kdm" ".ends dut"] \
    [list "tran 0.4u 5.8m 0 0.4u" "tran 0.02u 5.8m 0 0.02u"]
set names {low_1 high_1 low_0 high_0}
set transistors [simulate channel_transistors $names]
set model [simulate channel_model $names]

# gains and errors
set errors {}
foreach index {1 0} range {hi lo} fs {0.005 0.02} {
    set span [expr {1.5 * $fs}]
    set gain_transistors [expr {([dict get $transistors high_$index] - [dict get $transistors low_$index]) / $span}]
    set gain_model [expr {([dict get $model high_$index] - [dict get $model low_$index]) / $span}]
    set error [kdfit::gain_error_pct $gain_model $gain_transistors]
    lappend errors $error
    puts [format "gain_%s = %.4f" $range $gain_transistors]
    puts [format "gain_model_%s = %.4f" $range $gain_model]
    puts [format "gain_err_%s_pct = %.4f" $range $error]
}
puts [format "gain_err_pct = %.4f" [kdfit::largest $errors]]
