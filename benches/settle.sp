* settle: reading after a 0 to +FS imbalance step, each range
.include netlist/pga.spice
.include netlist/lpf.spice
.include netlist/kindemod.spice
.include benches/fixture.spice

.param rng=1 rng1=0 rng0=0 code=0 fs=0.005 tstep=0.1m
.option method=gear reltol=1e-4

vdd vdd 0 {vdd}
vrange rngs 0 {vdd*rng}
rrange rngs range 1k
vd dctl 0 pwl(0 0 {tstep} 0 {tstep+1u} {fs})

xfix inp inn carp carn dctl kdfixture
xrng rng1 rng0 kdrng rng1={rng1} rng0={rng0}
xtrim ph4 ph3 ph2 ph1 ph0 kdtrim code={code}
xdut vdd 0 inp inn carp carn range rng1 rng0 ph4 ph3 ph2 ph1 ph0 out ref kindemod
rload out 0 50k
cload out 0 20p

.control
set strict_errorhandling
optran 1 1 1 0 0 0
set wr_vecnames
set wr_singlescale
save out ref

* The balanced operating point is already the settled reading (flat from the
* first carrier cycle in 389b361, settle, ss_cold), so the step comes after
* five cycles. The runs end 2 ms after it, at the settling row's limit, and
* the post script takes each final value from a single-pole fit.
tran 0.4u 2.1m 0 0.4u
let reading = v(out) - v(ref)
wrdata settle_hi.dat reading

alterparam rng=0
alterparam fs=0.02
reset
tran 0.4u 2.1m 0 0.4u
let reading = v(out) - v(ref)
wrdata settle_lo.dat reading

alterparam rng=1
alterparam rng1=1
alterparam rng0=1
alterparam fs=0.00125
reset
tran 0.4u 2.1m 0 0.4u
let reading = v(out) - v(ref)
wrdata settle_x.dat reading
.endc
.end
