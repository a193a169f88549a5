* trim quad: core output cycle means for +-75% FS in phase, then in quadrature
.include netlist/pga.spice
.include netlist/lpf.spice
.include netlist/kindemod.spice
.include benches/fixture.spice

.param rng=1 rng1=0 rng0=0 code=0 fs=0.005
.option method=gear reltol=1e-4

vdd vdd 0 {vdd}
vrange rngs 0 {vdd*rng}
rrange rngs range 1k

* Two carrier cycles each of +I, -I, +Q and -Q at 75% FS, +I from the start,
* where the excitation is zero. The quadrature imbalance is a source in series
* with the bridge output, 90 deg ahead of the 1.0 V excitation.
vd dctl 0 pwl(0 {0.75*fs} 40u {0.75*fs} 40.01u {-0.75*fs} 80u {-0.75*fs} 80.01u 0)
vq qctl 0 pwl(0 0 80u 0 80.01u {0.75*fs} 120u {0.75*fs} 120.01u {-0.75*fs})
xfix bp inn carp carn dctl kdfixture
bq inp bp v = v(qctl) * cos(2 * pi * 50e3 * time)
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

* The filter's DC gain is common to both readings, so its input's cycle means,
* which settle within a carrier cycle, give their ratio (benches/trim.tcl).
tran 0.1u 160u 0 0.1u
let core = v(xdut.gp) - v(xdut.gn)
wrdata quad.dat core
.endc
.end
