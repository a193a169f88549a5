* noise: input-referred noise at 50 kHz, ranges hi and x, carrier and excitation held at their peak
.include netlist/pga.spice
.include netlist/lpf.spice
.include netlist/kindemod.spice
.include benches/fixture.spice

vdd vdd 0 {vdd}
vrange rngs 0 {vdd}
rrange rngs range 1k
.param code=0
vd dctl 0 0

* held=1: a .noise estimate at the carrier peak, as ngspice has no periodic noise
xfix bp inn carp carn dctl kdfixture held=1
vnz inp bp dc 0 ac 1
vrng1 rng1s 0 0
rrng1 rng1s rng1 1k
vrng0 rng0s 0 0
rrng0 rng0s rng0 1k
xtrim ph4 ph3 ph2 ph1 ph0 kdtrim code={code}
xdut vdd 0 inp inn carp carn range rng1 rng0 ph4 ph3 ph2 ph1 ph0 out ref kindemod
rload out 0 50k
cload out 0 20p

.control
set strict_errorhandling
optran 1 1 1 0 0 0

* whole channel to OUT - REF, with each device's share kept for the post script
noise v(out, ref) vnz lin 1 50k 50k 1
setplot noise1
let en_nv = 1e9 * inoise_spectrum
let gain_peak = onoise_spectrum / inoise_spectrum
print en_nv gain_peak
print all > noise_parts

* range x, the same read
let vhigh = @vdd[dc]
alter vrng1 dc = $&vhigh
alter vrng0 dc = $&vhigh
noise v(out, ref) vnz lin 1 50k 50k 1
setplot noise2
let en_x_nv = 1e9 * inoise_spectrum
let gain_x_peak = onoise_spectrum / inoise_spectrum
print en_x_nv gain_x_peak
.endc
.end
