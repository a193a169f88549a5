* offset: balanced-bridge reading, then +FS for scale, ranges hi and x
.include benches/offset/channel.spice

.control
set strict_errorhandling
optran 1 1 1 0 0 0
set wr_vecnames
set wr_singlescale
save out ref

tran 0.4u 0.96m 0 0.4u
let reading = v(out) - v(ref)
wrdata offset.dat reading

alterparam rng1=1
alterparam rng0=1
alterparam fs=0.00125
reset
tran 0.4u 0.96m 0 0.4u
let reading = v(out) - v(ref)
wrdata offset_x.dat reading
.endc
.end
