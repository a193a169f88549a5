* ratiox: demodulated gains of ranges x and hi from -75% to +75% FS
.include netlist/pga.spice
.include netlist/lpf.spice
.include netlist/kindemod.spice
.include benches/fixture.spice

.param rng1=0 rng0=0 code=0 fs=0.005
.option method=gear reltol=1e-4

vdd vdd 0 {vdd}
vrange rngs 0 {vdd}
rrange rngs range 1k

* -75% FS until 3.2 ms, then +75% FS until 5.8 ms
vd dctl 0 pwl(0 {-0.75*fs} 3.2m {-0.75*fs} 3.201m {0.75*fs})
xfix inp inn carp carn dctl kdfixture
xrng rng1 rng0 kdrng rng1={rng1} rng0={rng0}
xtrim ph4 ph3 ph2 ph1 ph0 kdtrim code={code}
xdut vdd 0 inp inn carp carn range rng1 rng0 ph4 ph3 ph2 ph1 ph0 out ref kindemod
rload out 0 50k
cload out 0 20p

.control
set strict_errorhandling
optran 1 1 1 0 0 0
save out ref

* each level read over the last ten carrier cycles before the next
tran 0.4u 5.8m 0 0.4u
let reading = v(out) - v(ref)
meas tran low_hi avg reading from=3.0m to=3.2m
meas tran high_hi avg reading from=5.6m to=5.8m
let gain_hi = (high_hi - low_hi) / (1.5 * 0.005)
set gain_hi = "$&gain_hi"

alterparam rng1=1
alterparam rng0=1
alterparam fs=0.00125
reset
tran 0.4u 5.8m 0 0.4u
let reading = v(out) - v(ref)
meas tran low_x avg reading from=3.0m to=3.2m
meas tran high_x avg reading from=5.6m to=5.8m

let gain_x = (high_x - low_x) / (1.5 * 0.00125)
let ratio_x = gain_x / $gain_hi
echo "gain_hi = $gain_hi"
print gain_x ratio_x
.endc
.end
