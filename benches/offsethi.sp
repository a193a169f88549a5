* offsethi: balanced-bridge reading, then +FS for scale, range hi alone, for
* the corners where no row reads range x's offset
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
.endc
.end
