* powerup: the reading in range x at +75% FS from a supply ramp, every capacitor discharged
.include netlist/pga.spice
.include netlist/lpf.spice
.include netlist/kindemod.spice
.include benches/fixture.spice

.param fs=0.00125
.option method=gear reltol=1e-4

* The supply and the range pins ramp together in 10 us through 1 ohm, so the
* servo's integrator starts discharged, as it does on a board.
vsup vs 0 dc {vdd} pwl(0 0 10u {vdd})
rsup vs vdd 1
vrange rngs 0 dc {vdd} pwl(0 0 10u {vdd})
rrange rngs range 1k
vrng1 rng1s 0 dc {vdd} pwl(0 0 10u {vdd})
rrng1 rng1s rng1 1k
vrng0 rng0s 0 dc {vdd} pwl(0 0 10u {vdd})
rrng0 rng0s rng0 1k
vd dctl 0 {0.75*fs}

xfix inp inn carp carn dctl kdfixture
xtrim ph4 ph3 ph2 ph1 ph0 kdtrim
xdut vdd 0 inp inn carp carn range rng1 rng0 ph4 ph3 ph2 ph1 ph0 out ref kindemod
rload out 0 50k
cload out 0 20p

.control
set strict_errorhandling
optran 1 1 1 0 0 0
set wr_vecnames
set wr_singlescale
save out ref

* The final value is the mean of the last ten cycles before 3 ms, which was
* within 0.006% of a 10 ms run's (389b361, powerup, ss_cold). A single-pole
* fit does not serve here, because the servo adds a slower part of its own.
tran 0.4u 3m 0 0.4u
let reading = v(out) - v(ref)
wrdata powerup.dat reading
.endc
.end
