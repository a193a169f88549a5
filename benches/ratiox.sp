* ratiox: gains of ranges x and hi from core output cycle means at -75% and +75% FS
.include netlist/pga.spice
.include netlist/lpf.spice
.include netlist/kindemod.spice
.include benches/fixture.spice

.param rng1=0 rng0=0 code=0 fs=0.005
.option method=gear reltol=1e-4

vdd vdd 0 {vdd}
vrange rngs 0 {vdd}
rrange rngs range 1k

* +75% FS from the start, -75% FS from 40 us. The excitation starts at zero,
* so the operating point is that of the balanced bridge.
vd dctl 0 pwl(0 {0.75*fs} 40u {0.75*fs} 40.01u {-0.75*fs})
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
save xdut.gp xdut.gn

* The filter's DC gain is common to both ranges, so the cycle means of its
* input, which settle within a carrier cycle, give the ratio (benches/ratiox.tcl).
tran 0.1u 80u 0 0.1u
let core = v(xdut.gp) - v(xdut.gn)
wrdata ratiox_hi.dat core

alterparam rng1=1
alterparam rng0=1
alterparam fs=0.00125
reset
tran 0.1u 80u 0 0.1u
let core = v(xdut.gp) - v(xdut.gn)
wrdata ratiox_x.dat core
.endc
.end
