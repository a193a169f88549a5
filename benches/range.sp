* range: RANGE switched from 1 to 0 and back while the channel runs at +75% of the high range's FS
.include netlist/pga.spice
.include netlist/lpf.spice
.include netlist/kindemod.spice
.include benches/fixture.spice

.param fs=0.005 tdown=2.5m tup=6.5m
.option method=gear reltol=1e-4

vdd vdd 0 {vdd}
vrange rngs 0 pwl(0 {vdd} {tdown} {vdd} {tdown+10n} 0 {tup} 0 {tup+10n} {vdd})
rrange rngs range 1k
vd dctl 0 {0.75*fs}

xfix inp inn carp carn dctl kdfixture
xdut vdd 0 inp inn carp carn range out ref kindemod
rload out 0 50k
cload out 0 20p

.control
set strict_errorhandling
optran 1 1 1 0 0 0
set wr_vecnames
set wr_singlescale
save out ref

tran 0.4u 10.5m 0 0.4u
let reading = v(out) - v(ref)
wrdata range.dat reading
.endc
.end
