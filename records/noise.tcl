# noise record of the model's DC reading, run by make records-noise
source [file join [file dirname [info script]] common.tcl]

set out_dir build/records/noise
set seed 11
set carrier 50e3
# trrandom sample times: 2 us for the front end (its hold loses sinc(fc dt) =
# 1.6% at 50 kHz, put back in sigma), 20 us for the filter (0.07% at 1 kHz)
set dt_fe 2e-6
set dt_ff 20e-6
# output every 10 us, block means of 10 to the spectrum's 100 us samples
set t_out 10e-6
set block 10

proc write_named {path values} {
    set channel [open $path w]
    dict for {name value} $values {
        puts $channel "$name = $value"
    }
    close $channel
}

proc sinc {x} {
    set y [expr {acos(-1) * $x}]
    expr {$y == 0 ? 1.0 : sin($y) / $y}
}

# the front end's and filter's parts at a corner, and the model's gain
proc parts {corner} {
    set dir [file join $::out_dir $corner]
    guarded [file join $dir parts] {Parts $corner $dir}
}

proc Parts {corner dir} {
    set bench [file join $dir spec noise $corner]
    set values [kdfit::read_values [file join $bench run.log] {en_nv}]
    set values [dict merge $values [kdfit::read_values [file join $bench post.log] {front_share_nv filter_share_nv}]]

    # the filter block's own noise at OUT - REF
    set lpf [file join $dir lpf]
    file delete -force $lpf
    file mkdir $lpf
    deck lpfnoise.sp $lpf lpfnoise $corner {} {}
    simulate $lpf lpfnoise $corner
    set band [kdmeas::read_table [file join $lpf lpfnoise_band.dat]]
    set freqs [kdmeas::column $band frequency]
    set densities [kdmeas::column $band onoise_spectrum]
    if {abs([lindex $freqs 0] - 1) > 1e-6 || abs([lindex $freqs end] - 10) > 1e-6} {
        error "noise: the filter's band in $lpf runs from [lindex $freqs 0] to [lindex $freqs end] Hz, not 1 to 10"
    }
    set power [kdrec::integrate $freqs [lmap d $densities {expr {$d * $d}}]]
    dict set values filter_1_10_uv [expr {1e6 * sqrt($power / 9.0)}]

    set shape [kdmeas::read_table [file join $lpf lpfnoise_shape.dat]]
    set freqs [kdmeas::column $shape frequency]
    set densities [kdmeas::column $shape onoise_spectrum]
    foreach f {0.1 1 10 100 1000} name {0p1 1 10 100 1k} {
        set index [lsearch -sorted -real -bisect $freqs [expr {$f * 1.0001}]]
        if {$index < 0 || abs([lindex $freqs $index] / $f - 1) > 1e-3} {
            error "noise: no point at $f Hz in the filter's shape in $lpf"
        }
        dict set values filter_${name}hz_uv [expr {1e6 * [lindex $densities $index]}]
    }
    set last [lsearch -sorted -real -bisect $freqs 10.0001]
    set power [kdrec::integrate [lrange $freqs 0 $last] \
        [lmap d [lrange $densities 0 $last] {expr {$d * $d}}]]
    dict set values filter_band_uv [expr {1e6 * sqrt($power)}]

    # the filter amplifier's input pair at 1 Hz
    set devices [dict get [kdmeas::read_noise_parts [file join $lpf lpfnoise_parts]] devices]
    set pair 0.0
    foreach device {xdut.xamp.xm1 xdut.xamp.xm2} {
        if {![dict exists $devices $device]} {
            error "noise: no $device in the filter's noise parts in $lpf"
        }
        set pair [expr {$pair + [dict get $devices $device] ** 2}]
    }
    dict set values pair_1hz_uv [expr {1e6 * sqrt($pair)}]

    # demodulated gain at -75% and +75% FS with the noise run's maximum step
    set stairs [file join $dir gain]
    file delete -force $stairs
    set ends [run_stairs $corner hi $stairs {-0.75 0.75} 0.05u]
    lassign [readings $stairs $ends] low high
    dict set values gain [expr {($high - $low) / (1.5 * [dict get $::full_scale hi])}]
    dict set values tau_ms [expr {1e3 * [card_value $corner tau]}]
    write_named [file join $dir parts.txt] $values
}

proc read_parts {corner} {
    kdfit::read_values [file join $::out_dir $corner parts.txt] {en_nv front_share_nv filter_share_nv \
        filter_1_10_uv filter_0p1hz_uv filter_1hz_uv filter_10hz_uv filter_100hz_uv filter_1khz_uv \
        filter_band_uv pair_1hz_uv gain tau_ms}
}

# mean power of a spectrum in bands of a tenth of a decade, for the plot
proc log_bands {freqs psd f_min} {
    set result {}
    set edge $f_min
    while {$edge < [lindex $freqs end]} {
        set next [expr {$edge * 10 ** 0.1}]
        set sum 0.0
        set count 0
        foreach f $freqs p $psd {
            if {$f >= $edge && $f < $next} {
                set sum [expr {$sum + $p}]
                incr count
            }
        }
        if {$count > 0} {
            lappend result [expr {sqrt($edge * $next)}] [expr {$sum / $count}]
        }
        set edge $next
    }
    return $result
}

proc run {corner samples} {
    set dir [file join $::out_dir $corner transient]
    file delete -force $dir
    guarded $dir {Run $corner $samples $dir}
}

proc Run {corner samples dir} {
    if {![string is integer -strict $samples] || $samples < 1024} {
        error "noise: sample count '$samples' is not an integer of 1024 or more"
    }
    set parts [read_parts $corner]

    set tau [expr {1e-3 * [dict get $parts tau_ms]}]
    set dt [expr {$::t_out * $::block}]
    set start [expr {ceil(20.0 * $tau / $::t_out) * $::t_out}]
    set stop [expr {$start + $samples * $dt}]
    set e_fe [expr {1e-9 * [dict get $parts front_share_nv]}]
    set e_ff [expr {1e-6 * [dict get $parts filter_1_10_uv]}]
    set sigma_fe [expr {$e_fe / (sqrt(2.0 * $::dt_fe) * [sinc [expr {$::carrier * $::dt_fe}]])}]
    set sigma_ff [expr {$e_ff / sqrt(2.0 * $::dt_ff)}]
    deck noise.sp $dir noise $corner {} [list @CARD@ [card $corner] @SEED@ $::seed \
        @DT_FE@ $::dt_fe @SIGMA_FE@ $sigma_fe @DT_FF@ $::dt_ff @SIGMA_FF@ $sigma_ff \
        @R_FF@ [expr {$tau / 1e-9}] @TSTART@ [expr {$start - 2 * $::t_out}] @TSTOP@ $stop]
    set began [clock seconds]
    simulate $dir noise $corner
    set seconds [expr {[clock seconds] - $began}]

    set table [kdmeas::read_table [file join $dir noise.dat]]
    set times [kdmeas::column $table time]
    set first [lsearch -sorted -real -bisect $times [expr {$start - 0.01 * $::t_out}]]
    incr first
    set count [expr {$samples * $::block}]
    set last [expr {$first + $count - 1}]
    if {$last >= [llength $times]} {
        error "noise: [expr {[llength $times] - $first}] samples after $start s in $dir, not $count"
    }
    set times [lrange $times $first $last]
    foreach a [lrange $times 0 end-1] b [lrange $times 1 end] {
        if {abs($b - $a - $::t_out) > 1e-3 * $::t_out} {
            error "noise: samples of $dir are not $::t_out s apart at $a s"
        }
    }
    set gain [dict get $parts gain]
    set fp [expr {1.0 / (2 * acos(-1) * $tau)}]
    set result [dict create seconds_wall $seconds samples $samples dt $dt]
    set columns {}
    foreach name {total front} {
        dict set columns $name [kdrec::block_mean [lrange [kdmeas::column $table $name] $first $last] $::block]
    }
    dict set columns filter [lmap a [dict get $columns total] b [dict get $columns front] {expr {$a - $b}}]
    set plot {}
    foreach name {total front filter} {
        set spectrum [kdrec::psd [dict get $columns $name] $dt]
        set freqs [dict get $spectrum freqs]
        set psd [dict get $spectrum psd]
        set df [lindex $freqs 1]
        # flat part: 1 Hz to a tenth of the pole, input-referred
        set flat [expr {[kdrec::band_rms $freqs $psd 1.0 [expr {$fp / 10}]] / sqrt($fp / 10 - 1.0) / $gain}]
        # 0.1 to 10 Hz: bins 2 on (0 and 1 hold the removed mean), and the flat
        # density below them
        set low [expr {1.5 * $df}]
        set upper [expr {[kdrec::band_rms $freqs $psd $low 10.0] / $gain}]
        set band [expr {sqrt($upper ** 2 + $flat ** 2 * ($low - 0.1))}]
        dict set result ${name}_flat_nv [expr {1e9 * $flat}]
        dict set result ${name}_band_uv [expr {1e6 * $band}]
        dict set plot $name [log_bands [lrange $freqs 2 end] [lrange $psd 2 end] 0.3]
    }
    dict set result df_hz $df
    dict set result flat_bins [expr {int(($fp / 10 - 1.0) / $df)}]
    dict set result band_bins [expr {int((10.0 - $low) / $df)}]
    dict set result flat_top_hz $fp
    write_named [file join $dir result.txt] $result

    set channel [open [file join $dir spectrum.dat] w]
    foreach name {total front filter} {
        puts $channel "# $name: frequency (Hz), input-referred density (nV/rtHz)"
        foreach {f p} [dict get $plot $name] {
            puts $channel [format "%.5g %.5g" $f [expr {1e9 * sqrt($p) / $gain}]]
        }
        puts $channel "\n"
    }
    close $channel
}

proc report {corners transients} {
    set lines [list [run_line records-noise] \
        "" \
        "The DC reading's noise comes from the Verilog-A model (model/kindemod.va) with the parameters" \
        "fitted at each corner (build/model/CORNER.spice, make model-params); the noise put into it" \
        "comes from ngspice .noise on the transistor blocks. Figures are input-referred: the reading's" \
        "noise over the model's demodulated gain, per volt of bridge output at its peak." \
        "" \
        "How each figure was made:" \
        "- en_nv, front and filter shares at 50 kHz: signoff sim signoff/kindemod.toml noise --corner C" \
        "  (benches/noise.sp, .noise at 50 kHz with the carrier held at its peak; the front end is every" \
        "  device outside the filter, the bench bridge included)." \
        "- filter at low frequency: .noise of the filter block alone at OUT - REF (records/lpfnoise.sp:" \
        "  netlist/lpf.spice and its bias, the core's outputs stood in by 0.55 V behind noiseless" \
        "  11 kohm, as benches/lpfac.sp but without the core's loads, which are the front end's);" \
        "  densities at OUT - REF, the power mean over 1 to 10 Hz (91 points) and the rms over 0.1 to" \
        "  10 Hz (trapezoids on 50 points a decade)." \
        "- gain: the model at -75% and +75% FS in range hi, means of 10 carrier cycles after 10 filter" \
        "  time constants, maximum step 0.05 us as in the noise run." \
        "- expected: a white density e at the input, multiplied by the 1 V peak carrier, reaches the" \
        "  reading from both sidebands, so referred through the gain per peak volt it reads sqrt(2) e." \
        "  Expected flat = sqrt(2 front^2 + (filter 1-10 Hz / gain)^2); expected 0.1-10 Hz with the" \
        "  filter white = flat sqrt(9.9 Hz); with the filter's own shape = sqrt(2 front^2 9.9 Hz +" \
        "  (filter rms 0.1-10 Hz / gain)^2)." \
        "- transient: the model with a balanced bridge (benches/fixture.spice), range hi, the carrier" \
        "  running; trrandom type 2 (Gaussian) sources, seed $::seed (.option seed): the front end's" \
        "  share as a white source in series with INP, sigma = e / (sqrt(2 dt) sinc(50 kHz dt)) at" \
        "  dt = 2 us; the filter's 1 to 10 Hz power mean as a white source at dt = 20 us, sigma =" \
        "  e / sqrt(2 dt), through an RC of the model's tau, in series with OUT. Maximum step 0.05 us." \
        "  OUT - REF every 10 us after 20 tau, block means of 10 to 100 us samples, a Hann periodogram" \
        "  of all of them (one segment). Flat: the mean density from 1 Hz to a tenth of the pole." \
        "  0.1-10 Hz: the bins from 1.5 bin widths to 10 Hz, and the flat density below them (bins" \
        "  0 and 1 hold the removed mean). The front and filter parts are the spectra of the reading" \
        "  without the filter's source and of that source alone." \
        ""]

    lappend lines "Parts and expectations per corner (nV/rtHz at the input unless named):" \
        [format "%-8s %7s %7s %8s %10s %9s %9s %9s %9s %8s %8s %8s %8s" corner en_nv front \
            filt50k "filt1-10Hz" "0.1 Hz" "1 Hz" "10 Hz" "100 Hz" gain "exp flat" "exp band" "band 1/f"] \
        [format "%-8s %7s %7s %8s %10s %9s %9s %9s %9s %8s %8s %8s %8s" "" "" "" "" "uV out" \
            "uV out" "uV out" "uV out" "uV out" "V/V" "" "uV rms" "uV rms"]
    set failures {}
    set pair_lines {}
    foreach corner $corners {
        if {[catch {read_parts $corner} p]} {
            lappend failures "$corner parts: [failure [file join $::out_dir $corner parts] $p]"
            lappend lines [format "%-8s no figures, see FAILED below" $corner]
            continue
        }
        set gain [dict get $p gain]
        set front [dict get $p front_share_nv]
        set filter_in [expr {1e3 * [dict get $p filter_1_10_uv] / $gain}]
        set flat [expr {sqrt(2 * $front ** 2 + $filter_in ** 2)}]
        set band_white [expr {1e-3 * $flat * sqrt(9.9)}]
        set band_shape [expr {1e-3 * sqrt(2 * $front ** 2 * 9.9 + (1e3 * [dict get $p filter_band_uv] / $gain) ** 2)}]
        dict set expected $corner [list $flat $band_white $band_shape $front $filter_in]
        lappend pair_lines [format "  %-8s filter %.0f%% of the 0.1-10 Hz power; lpfamp's input pair XM1, XM2 %.2f of %.2f uV/rtHz at 1 Hz" \
            $corner [expr {100 * (1 - 2 * $front ** 2 * 9.9e-6 / $band_shape ** 2)}] \
            [dict get $p pair_1hz_uv] [dict get $p filter_1hz_uv]]
        lappend lines [format "%-8s %7.2f %7.2f %8.2f %10.3f %9.3f %9.3f %9.3f %9.3f %8.2f %8.2f %8.4f %8.4f" \
            $corner [dict get $p en_nv] $front [dict get $p filter_share_nv] [dict get $p filter_1_10_uv] \
            [dict get $p filter_0p1hz_uv] [dict get $p filter_1hz_uv] [dict get $p filter_10hz_uv] \
            [dict get $p filter_100hz_uv] $gain $flat $band_white $band_shape]
    }

    lappend lines "" "Transient of the model (nV/rtHz at the input, uV rms 0.1 to 10 Hz at the input):" \
        [format "%-8s %8s %8s %8s %8s %8s %9s %9s %9s %8s" corner samples "bin Hz" "flat" "expected" \
            "0.1-10" "expected" "front" "sqrt2 fr" "filter"]
    set plots {}
    foreach corner $transients {
        set dir [file join $::out_dir $corner transient]
        if {![dict exists $expected $corner] || [catch {kdfit::read_values [file join $dir result.txt] {samples \
                df_hz total_flat_nv total_band_uv front_flat_nv filter_flat_nv flat_bins band_bins \
                flat_top_hz seconds_wall}} r]} {
            lappend failures "$corner transient: [failure $dir [expr {[info exists r] ? $r : {no parts}}]]"
            lappend lines [format "%-8s no figures, see FAILED below" $corner]
            continue
        }
        lassign [dict get $expected $corner] flat band_white band_shape front filter_in
        lappend lines [format "%-8s %8d %8.4f %8.2f %8.2f %8.4f %9.4f %9.2f %9.2f %8.2f" $corner \
            [dict get $r samples] [dict get $r df_hz] [dict get $r total_flat_nv] $flat \
            [dict get $r total_band_uv] $band_white [dict get $r front_flat_nv] \
            [expr {sqrt(2) * $front}] [dict get $r filter_flat_nv]]
        lappend lines [format "  the flat figure rests on %d bins (about %.0f%% 1 sigma in density), the band on %d\
            (about %.0f%% in rms); ngspice took %d s." [dict get $r flat_bins] \
            [expr {50 * sqrt(1.5 / [dict get $r flat_bins])}] [dict get $r band_bins] \
            [expr {50 * sqrt(1.5 / [dict get $r band_bins])}] [dict get $r seconds_wall]]
        lappend plots $corner

        # the parts must come back out of the transient within 3 sigma of its statistics
        set sigma [expr {0.5 * sqrt(1.5 / [dict get $r flat_bins])}]
        foreach name {front filter total} want [list [expr {sqrt(2) * $front}] $filter_in $flat] {
            set ratio [expr {[dict get $r ${name}_flat_nv] / $want}]
            set verdict [expr {abs($ratio - 1) <= 3 * $sigma ? "within" : "OUTSIDE"}]
            lappend lines [format "  %s flat: %.2f nV/rtHz against %.2f expected, %+.1f%%, %s 3 sigma (%.1f%%)" \
                $name [dict get $r ${name}_flat_nv] $want [expr {100 * ($ratio - 1)}] $verdict [expr {300 * $sigma}]]
            if {$verdict ne "within"} {
                lappend failures "$corner transient: the $name part reads [format %.2f [dict get $r ${name}_flat_nv]]\
                    nV/rtHz, [format %+.1f [expr {100 * ($ratio - 1)}]]% from its expectation"
            }
        }
    }
    set skipped [lmap c $corners {expr {$c in $transients ? [continue] : $c}}]
    if {[llength $skipped]} {
        lappend lines "  No transient at [join $skipped {, }]: one run takes about half an hour of CPU at the" \
            "  0.05 us step, so make records-noise runs it at tt alone; their expectations above stand alone."
    }
    lappend lines "" "Reading the figures:" \
        "- The front end's part comes out of the transient at sqrt(2) times its share at 50 kHz, as" \
        "  the folding of both sidebands predicts: referred through the gain per peak volt, the DC" \
        "  reading's white floor is sqrt(2 front^2 + filter^2), not en_nv. Against an rms bridge" \
        "  signal the same floor is a factor sqrt(2) lower." \
        "- The filter's own noise is not white: at OUT - REF it falls as 1/f from 0.1 Hz to about" \
        "  100 Hz (the table's 0.1, 1, 10 and 100 Hz columns), and with its own shape it sets most of" \
        "  the 0.1 to 10 Hz figure ('band 1/f'):" {*}$pair_lines \
        "  The transient carries the filter as white noise at its 1 to 10 Hz power mean (the method" \
        "  sized from its .noise at 1 to 10 Hz), so its 0.1 to 10 Hz figure is low against the filter's own shape:" \
        "  'band 1/f' above is the better estimate of the DC reading's noise in that band, and" \
        "  below 1 Hz the reading's density rises above the flat figure." \
        "- en_nv at 50 kHz, the specification's row, holds neither effect: it is a .noise at the" \
        "  carrier frequency with the carrier held, where the filter's 1/f noise does not reach."
    set lines [with_failures $lines $failures]
    write_text doc/records/noise.txt $lines

    if {![llength $plots]} {
        error "noise: no transient to plot; failures:\n[join $failures \n]"
    }
    set corner [lindex $plots 0]
    set data [file join $::out_dir $corner transient spectrum.dat]
    set p [read_parts $corner]
    set gain [dict get $p gain]
    set shape [kdmeas::read_table [file join $::out_dir $corner lpf lpfnoise_shape.dat]]
    set filter_data [file join $::out_dir $corner filter_shape.dat]
    set channel [open $filter_data w]
    foreach f [kdmeas::column $shape frequency] d [kdmeas::column $shape onoise_spectrum] {
        if {$f <= 5000} {
            puts $channel [format "%.5g %.5g" $f [expr {1e9 * $d / $gain}]]
        }
    }
    close $channel
    gnuplot [string map [list @PNG@ doc/model_noise.png @DATA@ $data @FILTER@ $filter_data \
        @FRONT@ [expr {sqrt(2) * [dict get $p front_share_nv]}] @EN@ [dict get $p en_nv] \
        @CORNER@ $corner @RUN@ [lindex $lines 0]] {
set terminal pngcairo size 640,400 font ",9" noenhanced
set output "@PNG@"
set title "Model DC reading noise at @CORNER@, input-referred\n@RUN@"
set xlabel "frequency (Hz)"
set ylabel "density at the input (nV/rtHz)"
set logscale xy
set grid
set key top right
set xrange [0.3:5000]
set yrange [1:3000]
plot "@DATA@" index 0 using 1:2 with lines lw 2 title "model transient, total", \
     "@DATA@" index 1 using 1:2 with lines title "front end part", \
     "@DATA@" index 2 using 1:2 with lines title "filter part (white, 1-10 Hz mean)", \
     "@FILTER@" using 1:2 with lines dt 2 title "filter .noise / gain (its own shape)", \
     @FRONT@ with lines dt 3 lw 2 lc "black" title "sqrt(2) front share at 50 kHz", \
     @EN@ with lines dt 4 lc "red" title "en_nv at 50 kHz (spec .noise)"
}]
    fail_on noise $failures
}

lassign $argv action
switch -- $action {
    parts {
        parts [lindex $argv 1]
    }
    run {
        run [lindex $argv 1] [lindex $argv 2]
    }
    report {
        report [lindex $argv 1] [lindex $argv 2]
    }
    default {
        error "usage: tclsh records/noise.tcl parts CORNER | run CORNER SAMPLES | report CORNERS TRANSIENT_CORNERS"
    }
}
