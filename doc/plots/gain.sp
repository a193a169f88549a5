* gain: demodulated gain of range hi against the bridge's resistance, the excitation and the carrier
.include netlist/pga.spice
.include netlist/lpf.spice
.include netlist/kindemod.spice
.include benches/fixture.spice

.param fs=0.005 arm=14.3u vexc=1.0
.option method=gear reltol=1e-4

vdd vdd 0 {vdd}
vrange rngs 0 {vdd}
rrange rngs range 1k

* -75% FS until 3.2 ms, then +75% FS until 5.8 ms
vd dctl 0 pwl(0 {-0.75*fs} 3.2m {-0.75*fs} 3.201m {0.75*fs})
xfix inp inn carp carn dctl kdfixture vexc={vexc} arm={arm}
xrng rng1 rng0 kdrng
xtrim ph4 ph3 ph2 ph1 ph0 kdtrim
xdut vdd 0 inp inn carp carn range rng1 rng0 ph4 ph3 ph2 ph1 ph0 out ref kindemod
rload out 0 50k
cload out 0 20p

.control
set strict_errorhandling
optran 1 1 1 0 0 0
save out ref xfix.rarm

* 1 kohm arms, 1.0 V; arms of 5.01 um (350 ohm); 1.1 V of excitation and
* carrier; 1.1 V with the imbalance cut by 1/1.1, so only the carrier grows
foreach case 1 2 3 4
  if $case = 2
    alterparam arm = 5.01u
  end
  if $case = 3
    alterparam arm = 14.3u
    alterparam vexc = 1.1
  end
  if $case = 4
    alterparam fs = 0.0045454545
  end
  reset
  tran 0.4u 5.8m 0 0.4u
  let reading = v(out) - v(ref)
  meas tran low avg reading from=3.0m to=3.2m
  meas tran high avg reading from=5.6m to=5.8m
  meas tran spare avg v(xfix.rarm) from=0.1m to=0.2m
  let swing = high - low
  let arm_kohm = spare / 0.5
  echo "swing_$case = $&swing"
  echo "arm_kohm_$case = $&arm_kohm"
end
.endc
.end
