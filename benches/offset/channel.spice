* offset benches' channel: balanced bridge until tstep, then +FS of the range
* that rng1, rng0 and fs select, for the reading's scale
.include netlist/pga.spice
.include netlist/lpf.spice
.include netlist/kindemod.spice
.include benches/fixture.spice

.param rng1=0 rng0=0 code=0 fs=0.005 tstep=0.64m
.option method=gear reltol=1e-4

vdd vdd 0 {vdd}
vrange rngs 0 {vdd}
rrange rngs range 1k
vd dctl 0 pwl(0 0 {tstep} 0 {tstep+1u} {fs})

xfix inp inn carp carn dctl kdfixture
xrng rng1 rng0 kdrng rng1={rng1} rng0={rng0}
xtrim ph4 ph3 ph2 ph1 ph0 kdtrim code={code}
xdut vdd 0 inp inn carp carn range rng1 rng0 ph4 ph3 ph2 ph1 ph0 out ref kindemod
rload out 0 50k
cload out 0 20p
