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

* balance, then 100 us each of +75% and -75% FS
vd dctl 0 pwl(0 0 100u 0 100.01u {0.75*fs} 200u {0.75*fs} 200.01u {-0.75*fs})
xfix inp inn carp carn dctl kdfixture
xrng rng1 rng0 kdrng rng1={rng1} rng0={rng0}
xtrim ph4 ph3 ph2 ph1 ph0 kdtrim code={code}
xdut vdd 0 inp inn carp carn range rng1 rng0 ph4 ph3 ph2 ph1 ph0 out ref kindemod
rload out 0 50k
cload out 0 20p

.control
set strict_errorhandling
optran 1 1 1 0 0 0
save xdut.gp xdut.gn

* The filter's DC gain is common to both ranges, so the cycle means of its
* input, which settle in microseconds, give the ratio. Each mean is taken over
* the last four carrier cycles of its step.
tran 0.1u 300u 0 0.1u
let core = v(xdut.gp) - v(xdut.gn)
meas tran high_hi avg core from=120u to=200u
meas tran low_hi avg core from=220u to=300u
let gain_hi = (high_hi - low_hi) / (1.5 * 0.005)
set gain_hi = "$&gain_hi"

alterparam rng1=1
alterparam rng0=1
alterparam fs=0.00125
reset
tran 0.1u 300u 0 0.1u
let core = v(xdut.gp) - v(xdut.gn)
meas tran high_x avg core from=120u to=200u
meas tran low_x avg core from=220u to=300u

let gain_x = (high_x - low_x) / (1.5 * 0.00125)
let ratio_x = gain_x / $gain_hi
echo "gain_hi = $gain_hi"
print gain_x ratio_x
.endc
.end
