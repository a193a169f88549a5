* noise: the model's DC reading with the front end's and the filter's noise
.include benches/fixture.spice
.include @CARD@
.option seed=@SEED@

vdd vdd 0 {vdd}
vrange rngs 0 {vdd}
rrange rngs range 1k

* balanced bridge, range hi, carrier running
vd dctl 0 0
xfix bp inn carp carn dctl kdfixture

* front end: white Gaussian noise in series with INP, where benches/noise.sp
* puts its source, so the carrier demodulates it as it does the bridge signal
vfe inp bp dc 0 trrandom(2 @DT_FE@ 0 @SIGMA_FE@ 0)
* RNG1, RNG0 and the trim pins at 0: ranges hi and lo by RANGE, code 0
nk vdd 0 inp inn carp carn range 0 0 0 0 0 0 0 out ref kdm

* filter: white Gaussian noise through the filter's pole, in series with OUT
vff nfs 0 dc 0 trrandom(2 @DT_FF@ 0 @SIGMA_FF@ 0)
rff nfs nf @R_FF@
cff nf 0 1n
eff outn out nf 0 1
rload outn 0 50k
cload outn 0 20p

* output every 10 us from the end of the settling lead
.option interp

.control
set strict_errorhandling
set wr_vecnames
set wr_singlescale
save out outn ref

* Maximum step 0.05 us: ngspice integrates the model's states at its largest
* step, and the demodulated gain reads low by about (w h)^2/4 (0.05% here).
tran 10u @TSTOP@ @TSTART@ 0.05u
let total = v(outn) - v(ref)
let front = v(out) - v(ref)
wrdata noise.dat total front
rusage totiter tranpoints accept rejected
.endc
.end
