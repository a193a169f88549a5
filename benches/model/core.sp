* model core: the multiplier's cycle means with the full carrier, filter as load
.include netlist/lpf.spice
* vxcm, the X common mode, is set by the model bench from the amplifier run
.param fc=50k fs=0.2 frac=0 quad=0

vdd vdd 0 {vdd}
xbias vdd 0 nb pb bias

* X is the amplified bridge signal, in phase with the carrier or, with quad=1,
* 90 deg ahead of it, at the amplifier's output common mode
vap aps 0 dc {vxcm} sin({vxcm} {frac*fs/2} {fc} 0 0 {90*quad})
van ans 0 dc {vxcm} sin({vxcm} {-frac*fs/2} {fc} 0 0 {90*quad})
rap aps aop 1k
ran ans aon 1k

* carrier, 1.0 V peak differential through 1 kohm a pin
vcp cps 0 dc 1.2 sin(1.2 0.5 {fc})
vcn cns 0 dc 1.2 sin(1.2 -0.5 {fc})
rcp cps carp 1k
rcn cns carn 1k

xcore vdd 0 aop aon carp carn gp gn nb pb core
xlpf vdd 0 gp gn out ref nb pb lpf
rload out 0 50k
cload out 0 20p

.control
set strict_errorhandling
optran 1 1 1 0 0 0
set wr_vecnames
set wr_singlescale

* one run per amplitude, its cycle means read by benches/model.tcl
let index = 0
foreach fraction -1.1 -0.75 -0.375 0 0.375 0.75 1.1
  alterparam frac = $fraction
  reset
  tran 20n 40u 0 20n
  let output = v(gp) - v(gn)
  let index = index + 1
  wrdata @TARGET@_$&index output
  if $fraction = 0
    let common = (v(gp) + v(gn)) / 2
    meas tran gcm avg common from=20u to=40u
    echo "vgcm = $&gcm"
  end
end

* the core's own lag of X behind the carrier, from +-75% FS in quadrature
alterparam quad = 1
foreach fraction -0.75 0.75
  alterparam frac = $fraction
  reset
  tran 20n 40u 0 20n
  let output = v(gp) - v(gn)
  if $fraction = 0.75
    wrdata @TARGET@_quad_high output
  else
    wrdata @TARGET@_quad_low output
  end
end
.endc
.end
