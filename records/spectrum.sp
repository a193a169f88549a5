* spectrum: the model's reading at a fixed imbalance in steady state
.include benches/fixture.spice
.include @CARD@

vdd vdd 0 {vdd}
vrange rngs 0 {vdd}
rrange rngs range 1k

* range hi, the imbalance held from the start
vd dctl 0 @D@
xfix inp inn carp carn dctl kdfixture
* RNG1, RNG0 and the trim pins at 0: ranges hi and lo by RANGE, code 0
nk vdd 0 inp inn carp carn range 0 0 0 0 0 0 0 out ref kdm
rload out 0 50k
cload out 0 20p

* output at 8192 points over 50 carrier cycles after the settling lead
.option interp

.control
set strict_errorhandling
set wr_vecnames
set wr_singlescale
save out ref

* ngspice integrates the model's states at its largest step, and the filter's
* mean reads low by about (w h)^2/4 of the 100 kHz ripple: 0.014% at 0.02 us
tran @TSTEP@ @TSTOP@ @TSTART@ 0.02u
let reading = v(out) - v(ref)
wrdata spectrum.dat reading
.endc
.end
