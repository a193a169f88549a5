* model balance: the bridge exactly balanced from the start
.include benches/fixture.spice

vdd vdd 0 {vdd}
vrange rngs 0 {vdd}
rrange rngs range 1k
vd dctl 0 0
xfix inp inn carp carn dctl kdfixture
xrng rng1 rng0 kdrng
xtrim ph4 ph3 ph2 ph1 ph0 kdtrim
xdut vdd 0 inp inn carp carn range rng1 rng0 ph4 ph3 ph2 ph1 ph0 out ref dut
rload out 0 50k
cload out 0 20p

.control
set strict_errorhandling
optran 1 1 1 0 0 0
save out ref

* 0.5 ms takes 25,000 steps of 0.02 us; a stalled step takes millions
tran 0.02u 0.5m 0 0.02u
let reading = v(out) - v(ref)
meas tran balance avg reading from=0.3m to=0.5m
let steps = length(time) - 1
echo "balance = $&balance"
echo "steps = $&steps"
.endc
.end
