# model: Verilog-A parameters from the block benches at this corner, then the
# model and the transistor channel through the same demodulation deck
source [file join [pwd] benches command.tcl]
set fc 50e3
set omega [expr {2 * acos(-1) * $fc}]
set carrier 1.0
set vdd $env(SIGNOFF_VDD)
set supplies {3.0 3.6}
set ranges {hi lo x}
set codes {hi 1 lo 0 x 2}
set full_scale {hi 0.005 lo 0.02 x 0.00125}
set settings {
    hi "rng=1 rng1=0 rng0=0 fs=0.005"
    lo "rng=0 rng1=0 rng0=0 fs=0.02"
    x "rng=1 rng1=1 rng0=1 fs=0.00125"
}

# the corner's header at another supply
proc header_at {supply} {
    global dir header
    set text [kdmeas::read_text $header header]
    if {![regexp -line {^\.param vdd=\S+$} $text]} {
        error "model: the header has no .param vdd line"
    }
    set path [file join $dir header_$supply.spice]
    set channel [open $path w]
    puts $channel [regsub -line {^\.param vdd=\S+$} $text ".param vdd=$supply"]
    close $channel
    return $path
}

cd $dir

# The comparison is a long transient, which an oscillating loop would never
# finish, so the loops' margins come first, from the stability deck.
prepare benches/stab.sp stab {}
simulate stab
set margins {}
foreach loop {stab_dm_1 stab_dm_0 stab_dm_x stab_cm_1 stab_cm_0 stab_cm_x stab_lpf stab_servo_x} {
    set loop_gain [kdmeas::read_loop [file join $dir $loop]]
    if {[catch {kdmeas::phase_margin {*}$loop_gain} result]} {
        puts stderr "model: no phase margin of $loop ($result)"
        lappend margins none
    } else {
        lappend margins [lindex $result 1]
    }
}
set stable [expr {"none" ni $margins && [kdmeas::least $margins] > 0}]

# amplifier, and the lag of its Kelvin outputs behind the driven tap
set names {idd vocm cin}
foreach index {1 0 2} {
    lappend names a0_$index rin_$index rf_$index a_re_$index a_im_$index kelvin_$index
}
prepare benches/model/amp.sp amp {}
set amp [simulate amp $names]
foreach range $ranges {
    set index [dict get $codes $range]
    set pole [kdfit::amplifier [dict get $amp a0_$index] [dict get $amp a_re_$index] \
        [dict get $amp a_im_$index] $fc]
    set a0($range) [dict get $pole a0]
    set gbw($range) [dict get $pole gbw]
    set rf($range) [dict get $amp rf_$index]
    set kelvin($range) [dict get $amp kelvin_$index]
}
set vocm [dict get $amp vocm]
foreach range $ranges {
    puts [format "a0_%s = %.1f" $range $a0($range)]
    puts [format "gbw_%s_mhz = %.3f" $range [expr {$gbw($range) / 1e6}]]
    puts [format "rf_%s_kohm = %.4f" $range [expr {$rf($range) / 1e3}]]
    puts [format "kelvin_%s_deg = %.4f" $range $kelvin($range)]
}
puts [format "rin_kohm = %.4f" [expr {[dict get $amp rin_1] / 1e3}]]
puts [format "cin_pf = %.3f" [expr {[dict get $amp cin] * 1e12}]]

# an amplifier without margin is fitted no further
if {!$stable} {
    puts stderr "model: a loop of the channel has no phase margin ($margins deg),\
        so the model is not fitted further nor compared with the transistors"
    exit 0
}
puts [format "loop_margin_deg = %.2f" [kdmeas::least $margins]]

# One core deck: its output's mean over the carrier cycle after the first, for
# each amplitude and each quadrature level, and its common mode
proc core_means {target vxcm {head {}}} {
    global dir
    prepare benches/model/core.sp $target [list ".param vxcm=$vxcm"] [list @TARGET@ $target] $head
    set values [simulate $target vgcm]
    foreach run {1 2 3 4 5 6 7 quad_low quad_high} {
        set table [kdmeas::read_table [file join $dir ${target}_$run]]
        set times [kdmeas::column $table time]
        set t_end [kdmeas::run_end $times 40e-6 "model: ${target}_$run"]
        set name [expr {[string is integer $run] ? "mean_$run" : $run}]
        dict set values $name [kdmeas::cycle_average $times [kdmeas::column $table output] \
            $t_end 20e-6 1]
    }
    return $values
}

# core at the amplifier's output common mode, at the corner's supply and at
# both ends of the supply range; VOCM is 4/11 of the supply
set fractions {-1.1 -0.75 -0.375 0 0.375 0.75 1.1}
set amplitudes [lmap fraction $fractions {expr {$fraction * 0.2}}]
set core [core_means core $vocm]
set multiplier [kdfit::multiplier $amplitudes [lmap index {1 2 3 4 5 6 7} {dict get $core mean_$index}] $carrier]
# A supply end that is the corner's own supply is the run just made.
foreach supply $supplies {
    if {$supply == $vdd} {
        set km_at($supply) [dict get $multiplier km]
        continue
    }
    set values [core_means core_$supply [expr {$vocm * $supply / $vdd}] [header_at $supply]]
    set km_at($supply) [dict get [kdfit::multiplier $amplitudes \
        [lmap index {1 2 3 4 5 6 7} {dict get $values mean_$index}] $carrier] km]
}

# The in-phase cycle means carry the core's lag as cos(phi), which the model's
# pole puts back, so km is divided by it.
set core_lag [lindex [kdmeas::quadrature \
    [expr {([dict get $core mean_6] - [dict get $core mean_2]) / 2}] \
    [expr {([dict get $core quad_high] - [dict get $core quad_low]) / 2}]] 0]
set km [expr {[dict get $multiplier km] / cos($core_lag * acos(-1) / 180)}]
set kvdd [expr {($km_at(3.6) - $km_at(3.0)) / (0.6 * [dict get $multiplier km])}]
foreach range $ranges {
    set tx($range) [expr {tan(($kelvin($range) + $core_lag) * acos(-1) / 180) / $omega}]
    if {$tx($range) < 0} {
        error "model: X leads the carrier in range $range ($kelvin($range) + $core_lag deg)"
    }
}

# filter from the core's output common mode
prepare benches/model/filter.sp filter [list ".param vgcm=[dict get $core vgcm]"]
set filter [simulate filter {ref_ratio glpf tau rout rref out_max out_min}]

# carrier trim, its lag network from the trim's block bench
prepare benches/phtrim.sp phtrim {}
simulate phtrim
set post [post phtrim.tcl phtrim_post]
set trim [kdfit::read_values $post {r_ohm c0_f cu_f}]

# the model card
set card [list ".model kdm kindemod" \
    rin=[dict get $amp rin_1] rf_hi=$rf(hi) rf_lo=$rf(lo) rf_x=$rf(x) \
    a0_hi=$a0(hi) a0_lo=$a0(lo) a0_x=$a0(x) gbw_hi=$gbw(hi) gbw_lo=$gbw(lo) gbw_x=$gbw(x) \
    vocm=$vocm cin=[dict get $amp cin] tx_hi=$tx(hi) tx_lo=$tx(lo) tx_x=$tx(x) \
    km=$km k3=[dict get $multiplier k3] voff=[dict get $multiplier voff] kvdd=$kvdd vfit=$vdd \
    rt=[dict get $trim r_ohm] ct0=[dict get $trim c0_f] ctu=[dict get $trim cu_f] \
    glpf=[dict get $filter glpf] tau=[dict get $filter tau] \
    out_min=[dict get $filter out_min] out_max=[dict get $filter out_max] \
    rout=[dict get $filter rout] ref_ratio=[dict get $filter ref_ratio] \
    rref=[dict get $filter rref] idd=[dict get $amp idd]]
set channel [open [file join $dir kindemod_model.spice] w]
puts $channel "* kindemod model parameters at $env(SIGNOFF_CORNER), written by benches/model.tcl"
puts $channel [join $card "\n+ "]
close $channel

# the rest of the fit
puts [format "km = %.5f" $km]
puts [format "k3 = %.4f" [dict get $multiplier k3]]
puts [format "kvdd_pct_per_v = %.3f" [expr {100 * $kvdd}]]
puts [format "core_lag_deg = %.4f" $core_lag]
puts [format "core_offset_mv = %.4f" [expr {1e3 * [dict get $multiplier voff]}]]
puts [format "glpf = %.4f" [dict get $filter glpf]]
puts [format "tau_ms = %.4f" [expr {1e3 * [dict get $filter tau]}]]

# the same demodulation on transistors and on the model
set pins "VDD VSS INP INN CARP CARN RANGE RNG1 RNG0 PH4 PH3 PH2 PH1 PH0 OUT REF"
set transistors [list ".include netlist/pga.spice" ".include netlist/lpf.spice" \
    ".include netlist/kindemod.spice" ".subckt dut $pins" "xk $pins kindemod" ".ends dut"]
# ngspice integrates the model's states at its largest step with an error of
# about (w h)^2 / 4 in the filter's mean (1.6% at 0.4 us), so the model runs at
# 0.02 us, where that error is 0.02%
set model [list ".include kindemod_model.spice" ".subckt dut $pins" "nk $pins kdm" ".ends dut"]
set model_step [list "tran 0.4u 1m 0 0.4u" "tran 0.02u 1m 0 0.02u"]

# One run of the channel deck: the reading's change from -75% to +75% FS and
# the two approaches. Each level's final value is extrapolated from three
# windows of five cycles before its end (0.5 ms and 1 ms), with the pole ratio
# pooled over both steps and any approaches given in pooled.
proc swing {target settings kind {head {}} {pooled {}}} {
    global dir transistors model model_step fc
    set params [list ".param rng=1 rng1=0 rng0=0 code=0 fs=0.005 quad=0" "" \
        "wrdata channel.dat" "wrdata $target.dat"]
    if {$kind eq "model"} {
        prepare benches/model/channel.sp $target [concat $model [list ".param $settings"]] \
            [concat $params $model_step] $head
    } else {
        prepare benches/model/channel.sp $target [concat $transistors [list ".param $settings"]] \
            $params $head
    }
    simulate $target
    set table [kdmeas::read_table [file join $dir $target.dat]]
    set times [kdmeas::column $table time]
    set values [kdmeas::column $table reading]
    set t_end [kdmeas::run_end $times 1e-3 "model: $target"]

    set period [expr {1.0 / $fc}]
    set low [kdmeas::approach $times $values 0.5e-3 $period 5]
    set high [kdmeas::approach $times $values $t_end $period 5]
    set ratio [kdmeas::pole_ratio [concat [list $low $high] $pooled]]
    set change [expr {[kdmeas::pole_final $high $ratio] - [kdmeas::pole_final $low $ratio]}]
    return [list $change [list $low $high]]
}

# gain in each range
set errors {}
foreach range $ranges {
    set fs [dict get $full_scale $range]
    foreach kind {transistors model} {
        lassign [swing ${kind}_$range "[dict get $settings $range] code=0 quad=0" $kind] change steps
        set gains($kind) [expr {$change / (1.5 * $fs)}]
        set approaches($kind,$range) $steps
    }
    set error [kdfit::gain_error_pct $gains(model) $gains(transistors)]
    lappend errors $error
    set in_phase($range) $gains(transistors)
    set in_phase_model($range) $gains(model)
    puts [format "gain_%s = %.4f" $range $gains(transistors)]
    puts [format "gain_model_%s = %.4f" $range $gains(model)]
    puts [format "gain_err_%s_pct = %.4f" $range $error]
}
puts [format "gain_err_pct = %.4f" [kdfit::largest $errors]]

# range hi at both ends of the supply range, at the corner's process and
# temperature; at the corner's own supply, the range-hi runs above
set errors {}
foreach supply $supplies {
    if {$supply == $vdd} {
        set gains(transistors) $in_phase(hi)
        set gains(model) $in_phase_model(hi)
    } else {
        foreach kind {transistors model} {
            set change [lindex [swing ${kind}_hi_$supply "[dict get $settings hi] code=0 quad=0" $kind \
                [header_at $supply]] 0]
            set gains($kind) [expr {$change / (1.5 * [dict get $full_scale hi])}]
        }
    }
    set error [kdfit::gain_error_pct $gains(model) $gains(transistors)]
    lappend errors $error
    puts [format "gain_hi_%s = %.4f" $supply $gains(transistors)]
    puts [format "gain_model_hi_%s = %.4f" $supply $gains(model)]
    puts [format "gain_err_hi_%s_pct = %.4f" $supply $error]
}
puts [format "gain_err_vdd_pct = %.4f" [kdfit::largest $errors]]

# Range hi in quadrature, untrimmed: the channel's own phase. The quadrature
# reading can be small, so its pole ratio is pooled with the in-phase run's.
foreach kind {transistors model} reference [list $in_phase(hi) $in_phase_model(hi)] {
    set change [lindex [swing ${kind}_quad "[dict get $settings hi] code=0 quad=1" $kind {} \
        $approaches($kind,hi)] 0]
    set quadrature [expr {$change / (1.5 * [dict get $full_scale hi])}]
    set phase($kind) [lindex [kdmeas::quadrature $reference $quadrature] 0]
}
puts [format "phase_hi_deg = %.3f" $phase(transistors)]
puts [format "phase_model_hi_deg = %.3f" $phase(model)]
puts [format "phase_err_deg = %.3f" [expr {$phase(model) - $phase(transistors)}]]

# the model with the bridge exactly balanced from the start
prepare benches/model/balance.sp balance $model
set balance [simulate balance {balance steps}]
puts [format "balance_v = %.6f" [dict get $balance balance]]
puts [format "balance_steps = %d" [expr {int([dict get $balance steps])}]]
