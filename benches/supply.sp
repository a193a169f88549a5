* supply: mean supply current with the carrier running, balanced bridge
.include netlist/pga.spice
.include netlist/lpf.spice
.include netlist/kindemod.spice
.include benches/fixture.spice

.param rng1=0 rng0=0 code=0
.option method=gear reltol=1e-4

vdd vdd 0 {vdd}
vrange rngs 0 {vdd}
rrange rngs range 1k
vd dctl 0 0

xfix inp inn carp carn dctl kdfixture
xrng rng1 rng0 kdrng rng1={rng1} rng0={rng0}
xtrim ph4 ph3 ph2 ph1 ph0 kdtrim code={code}
xdut vdd 0 inp inn carp carn range rng1 rng0 ph4 ph3 ph2 ph1 ph0 out ref kindemod
rload out 0 50k
cload out 0 20p

.control
set strict_errorhandling
optran 1 1 1 0 0 0
save vdd#branch

tran 0.4u 0.6m 0 0.4u
meas tran idd avg i(vdd) from=0.4m to=0.6m
let idd_ma = -1e3 * idd
print idd_ma
.endc
.end
