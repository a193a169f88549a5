* linearity: the model's demodulated reading on a staircase of imbalance points
.include benches/fixture.spice
.include @CARD@

vdd vdd 0 {vdd}
vrange rngs 0 {vdd*@RNG@}
rrange rngs range 1k
vrng1 rng1s 0 {vdd*@RNG1@}
rrng1 rng1s rng1 1k
vrng0 rng0s 0 {vdd*@RNG0@}
rrng0 rng0s rng0 1k

* the imbalance holds each point, stepping in 1 us
vd dctl 0 pwl(
@PWL@)
xfix inp inn carp carn dctl kdfixture
* trim pins at 0, code 0
nk vdd 0 inp inn carp carn range rng1 rng0 0 0 0 0 0 out ref kdm
rload out 0 50k
cload out 0 20p

* output at every 0.5 us, 40 points a carrier cycle, for the cycle means
.option interp

.control
set strict_errorhandling
set wr_vecnames
set wr_singlescale
save out ref

* ngspice integrates the model's states at its largest step, and the filter's
* mean reads low by about (w h)^2/4 of the 100 kHz ripple: 0.014% at 0.02 us
tran 0.5u @TSTOP@ 0 @TMAX@
let reading = v(out) - v(ref)
wrdata reading.dat reading
rusage totiter tranpoints accept rejected
.endc
.end
