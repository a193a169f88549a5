* range: range changes while the channel runs, RANGE hi to lo and back, then RNG hi to x and back
.include netlist/pga.spice
.include netlist/lpf.spice
.include netlist/kindemod.spice
.include benches/fixture.spice

.param fs=0.005 tdown=2m tup=4m part=0
.option method=gear reltol=1e-4

* part 0 switches RANGE at +75% of range hi's FS, part 1 switches RNG1 and RNG0
* together at +75% of range x's FS
vdd vdd 0 {vdd}
vrange rngs 0 pwl(0 {vdd} {tdown} {vdd} {tdown+10n} {vdd*part} {tup} {vdd*part} {tup+10n} {vdd})
rrange rngs range 1k
vrng1 rng1s 0 pwl(0 0 {tdown} 0 {tdown+10n} {vdd*part} {tup} {vdd*part} {tup+10n} 0)
rrng1 rng1s rng1 1k
vrng0 rng0s 0 pwl(0 0 {tdown} 0 {tdown+10n} {vdd*part} {tup} {vdd*part} {tup+10n} 0)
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

* The reading settles from the operating point for 2 ms before the first
* switch, to within 0.2% of range hi's value at ss_cold (7637e73, range).
* Each switch is then followed for 2 ms, the range-change row's limit, and the
* post script takes each segment's final value from a single-pole fit.
tran 0.4u 6m 0 0.4u
let reading = v(out) - v(ref)
wrdata range.dat reading

alterparam part=1
alterparam fs=0.00125
reset
tran 0.4u 6m 0 0.4u
let reading = v(out) - v(ref)
wrdata range_x.dat reading
.endc
.end
