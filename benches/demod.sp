* demod: demodulated transfer curve in the three ranges
.include netlist/pga.spice
.include netlist/lpf.spice
.include netlist/kindemod.spice
.include benches/fixture.spice

.param rng=1 rng1=0 rng0=0 code=0 fs=0.005 hold=0.4m lead=0.2m
.option method=gear reltol=1e-4

vdd vdd 0 {vdd}
vrange rngs 0 {vdd*rng}
rrange rngs range 1k

* imbalance steps: -110, -75, -37.5, 0, 37.5, 75, 110 % FS, reversed in range lo
* Holds end well before the filter has settled, because the post script
* extrapolates each step's settled reading from its approach. The first step
* also holds the excitation window, 0.2 to 0.6 ms.
vd dctl 0 pwl(0 {-1.10*fs*(2*rng-1)}
+ {lead+1*hold} {-1.10*fs*(2*rng-1)} {lead+1*hold+1u} {-0.75*fs*(2*rng-1)}
+ {lead+2*hold} {-0.75*fs*(2*rng-1)} {lead+2*hold+1u} {-0.375*fs*(2*rng-1)}
+ {lead+3*hold} {-0.375*fs*(2*rng-1)} {lead+3*hold+1u} 0
+ {lead+4*hold} 0 {lead+4*hold+1u} {0.375*fs*(2*rng-1)}
+ {lead+5*hold} {0.375*fs*(2*rng-1)} {lead+5*hold+1u} {0.75*fs*(2*rng-1)}
+ {lead+6*hold} {0.75*fs*(2*rng-1)} {lead+6*hold+1u} {1.10*fs*(2*rng-1)})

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
save out ref xfix.ep xfix.en

tran 0.4u 3.0m 0 0.4u
let reading = v(out) - v(ref)
wrdata demod_hi.dat reading

* excitation at the bridge, peak from the rms of 20 whole cycles
let excitation = v(xfix.ep) - v(xfix.en)
meas tran excitation_rms rms excitation from=0.2m to=0.6m
let excitation_v = sqrt(2) * excitation_rms
print excitation_v

alterparam rng=0
alterparam fs=0.02
reset
tran 0.4u 3.0m 0 0.4u
let reading = v(out) - v(ref)
wrdata demod_lo.dat reading

* range x, RNG1 = RNG0 = 1
alterparam rng=1
alterparam rng1=1
alterparam rng0=1
alterparam fs=0.00125
reset
tran 0.4u 3.0m 0 0.4u
let reading = v(out) - v(ref)
wrdata demod_x.dat reading
.endc
.end
