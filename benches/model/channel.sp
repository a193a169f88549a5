* model channel: demodulated gain of one range from -75% to +75% FS, in phase or in quadrature
.include benches/fixture.spice
.param rng=1 rng1=0 rng0=0 code=0 fs=0.005 quad=0

vdd vdd 0 {vdd}
vrange rngs 0 {vdd*rng}
rrange rngs range 1k

* -75% FS until 0.5 ms, then +75% FS until 1.0 ms
vd dctl 0 pwl(0 {-0.75*fs} 0.5m {-0.75*fs} 0.501m {0.75*fs})
xfix inp inn carp carn dctl kdfixture quad={quad}
xrng rng1 rng0 kdrng rng1={rng1} rng0={rng0}
xtrim ph4 ph3 ph2 ph1 ph0 kdtrim code={code}
xdut vdd 0 inp inn carp carn range rng1 rng0 ph4 ph3 ph2 ph1 ph0 out ref dut
rload out 0 50k
cload out 0 20p

.control
set strict_errorhandling
optran 1 1 1 0 0 0
save out ref

* each step's approach to the filter's pole, read by benches/model.tcl
set wr_vecnames
set wr_singlescale
tran 0.4u 1m 0 0.4u
let reading = v(out) - v(ref)
wrdata channel.dat reading
.endc
.end
