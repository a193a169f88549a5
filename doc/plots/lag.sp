* lag: phase of each stage of the signal and carrier paths at 50 kHz, balanced bridge, range hi, trim code 0
.include netlist/pga.spice
.include netlist/lpf.spice
.include netlist/kindemod.spice
.include benches/fixture.spice

vdd vdd 0 {vdd}
vrange rngs 0 {vdd}
rrange rngs range 1k

* the bench bridge at its mid excitation, AC on the excitation and on the imbalance
vep exps 0 dc 1.2 ac 0.5
ven exns 0 dc 1.2 ac 0.5 180
rexp exps ep 50
rexn exns en 50
xarm1 ep bpa 0 rhigh w=20u l=14.3u mm_ok=0
xarm2 bpa en 0 rhigh w=20u l=14.3u mm_ok=0
xarm3 ep bn 0 rhigh w=20u l=14.3u mm_ok=0
xarm4 bn en 0 rhigh w=20u l=14.3u mm_ok=0
bimb bp bpa v = 0.005 * (v(ep) - v(en))
rcarp ep carp 1k
rcarn en carn 1k
xrng rng1 rng0 kdrng
xtrim ph4 ph3 ph2 ph1 ph0 kdtrim
xdut vdd 0 bp bn carp carn range rng1 rng0 ph4 ph3 ph2 ph1 ph0 out ref kindemod
rload out 0 50k
cload out 0 20p

.control
set strict_errorhandling
optran 1 1 1 0 0 0
op
ac lin 1 50k 50k

* each stage against its input, lags positive; the core takes AON on its AOP
* side, and its nodes are its extracted nets
let excitation = v(ep) - v(en)
let bridge = v(bp) - v(bn)
let amplifier = v(xdut.aon) - v(xdut.aop)
let xatten = v(xdut.xcore.xan) - v(xdut.xcore.xap)
let xgate = v(xdut.xcore.xn) - v(xdut.xcore.xp)
let carrier = v(carp) - v(carn)
let trimmed = v(xdut.carpt) - v(xdut.carnt)
let yatten = v(xdut.xcore.yap) - v(xdut.xcore.yan)
let ygate = v(xdut.xcore.yp) - v(xdut.xcore.yn)
let source = v(xdut.xcore.xmul_sa) - v(xdut.xcore.xmul_sb)
let lag_bridge = -180/pi*cph(bridge/excitation)
let lag_amplifier = -180/pi*cph(amplifier/bridge)
let lag_xatten = -180/pi*cph(-xatten/amplifier)
let lag_xshift = -180/pi*cph(xgate/xatten)
let lag_feed = -180/pi*cph(carrier/excitation)
let lag_trim = -180/pi*cph(trimmed/carrier)
let lag_yatten = -180/pi*cph(yatten/trimmed)
let lag_yshift = -180/pi*cph(ygate/yatten)
let lag_tail = -180/pi*cph(-source/ygate)
let lag_signal = lag_bridge + lag_amplifier + lag_xatten + lag_xshift
let lag_carrier = lag_feed + lag_trim + lag_yatten + lag_yshift + lag_tail
let lag_net = lag_signal - lag_carrier
print lag_bridge lag_amplifier lag_xatten lag_xshift lag_feed lag_trim lag_yatten lag_yshift lag_tail lag_signal lag_carrier lag_net
.endc
.end
