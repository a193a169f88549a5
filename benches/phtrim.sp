* phtrim: carrier-phase trim into the core, angle per code at 50 kHz and switched-node swing
.param ycm=1.2 fc=50k hop=0
.param b4=0 b3=0 b2=0 b1=0 b0=0
.param ton=45u toff=105u
.option method=gear reltol=1e-4

vdd vdd 0 {vdd}
xbias vdd 0 nb pb bias

* carrier, 1.0 V peak differential through 1 kohm a pin
vcp cps 0 dc {ycm} ac 0.5 sin({ycm} 0.5 {fc})
vcn cns 0 dc {ycm} ac 0.5 180 sin({ycm} -0.5 {fc})
rcp cps carp 1k
rcn cns carn 1k

* resistance probe, 1 uA AC at 1 Hz into CARPT
iprobe 0 carpt dc 0 ac 0

* Code pins through 1 kohm with 10 ns edges. The AC sweep sets the bits with hop=0;
* the transient runs code 0 and, with hop=1, code 31 from ton to toff.
vph4 ph4s 0 pwl(0 {vdd*b4} {ton} {vdd*b4} {ton+10n} {vdd*max(b4,hop)} {toff} {vdd*max(b4,hop)} {toff+10n} {vdd*b4})
vph3 ph3s 0 pwl(0 {vdd*b3} {ton} {vdd*b3} {ton+10n} {vdd*max(b3,hop)} {toff} {vdd*max(b3,hop)} {toff+10n} {vdd*b3})
vph2 ph2s 0 pwl(0 {vdd*b2} {ton} {vdd*b2} {ton+10n} {vdd*max(b2,hop)} {toff} {vdd*max(b2,hop)} {toff+10n} {vdd*b2})
vph1 ph1s 0 pwl(0 {vdd*b1} {ton} {vdd*b1} {ton+10n} {vdd*max(b1,hop)} {toff} {vdd*max(b1,hop)} {toff+10n} {vdd*b1})
vph0 ph0s 0 pwl(0 {vdd*b0} {ton} {vdd*b0} {ton+10n} {vdd*max(b0,hop)} {toff} {vdd*max(b0,hop)} {toff+10n} {vdd*b0})
rph4 ph4s ph4 1k
rph3 ph3s ph3 1k
rph2 ph2s ph2 1k
rph1 ph1s ph1 1k
rph0 ph0s ph0 1k

xtrim vdd 0 carp carn carpt carnt ph4 ph3 ph2 ph1 ph0 phtrim

* core with its amplifier input held at 1.2 V and the filter's input arms
vap aps 0 1.2
van ans 0 1.2
rap aps aop 1k
ran ans aon 1k
xdut vdd 0 aop aon carpt carnt gp gn nb pb core
vvg vg 0 0.6
xrgp gp vg 0 rhigh w=4u l=690u b=0
xrgn gn vg 0 rhigh w=4u l=690u b=0

.control
set strict_errorhandling
optran 1 1 1 0 0 0
set wr_vecnames
set wr_singlescale

save v(cps) v(cns) v(carp) v(carpt) v(carnt) v(xdut.yp) v(xdut.yn)
+ v(xtrim.platep4) v(xtrim.platep3) v(xtrim.platep2) v(xtrim.platep1) v(xtrim.platep0)
+ v(xtrim.platen4) v(xtrim.platen3) v(xtrim.platen2) v(xtrim.platen1) v(xtrim.platen0)

* angle of every code at 50 kHz
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let bit = floor($code / 16)
  alterparam b4 = $&bit
  let bit = floor($code / 8) - 2 * floor($code / 16)
  alterparam b3 = $&bit
  let bit = floor($code / 4) - 2 * floor($code / 8)
  alterparam b2 = $&bit
  let bit = floor($code / 2) - 2 * floor($code / 4)
  alterparam b1 = $&bit
  let bit = $code - 2 * floor($code / 2)
  alterparam b0 = $&bit
  reset
  op
  ac lin 1 50k 50k
  let source = v(cps) - v(cns)
  let code = $code
  let lag_trim = -180 / pi * ph((v(carpt) - v(carnt)) / source)
  let lag_y = -180 / pi * ph((v(xdut.yp) - v(xdut.yn)) / source)
  wrdata phtrim_ac code lag_trim lag_y
  set appendwrite
  unset wr_vecnames
  destroy all
end
unset appendwrite
set wr_vecnames

* trim resistance at code 0, carrier off
alterparam b4 = 0
alterparam b3 = 0
alterparam b2 = 0
alterparam b1 = 0
alterparam b0 = 0
reset
alter @vcp[acmag] = 0
alter @vcn[acmag] = 0
alter @iprobe[acmag] = 1u
op
ac lin 1 1 1
let rtrim = real(v(carpt) - v(carp)) / 1u
wrdata phtrim_r rtrim
alter @iprobe[acmag] = 0
destroy all

* code 0, code 31 from ton to toff, at both ends of the carrier's common-mode range
alterparam hop = 1
foreach cm 0.9 1.4
  alterparam ycm = $cm
  reset
  tran 20n 145u 0 50n
  let carpt = v(carpt)
  let carnt = v(carnt)
  let platep4 = v(xtrim.platep4)
  let platep3 = v(xtrim.platep3)
  let platep2 = v(xtrim.platep2)
  let platep1 = v(xtrim.platep1)
  let platep0 = v(xtrim.platep0)
  let platen4 = v(xtrim.platen4)
  let platen3 = v(xtrim.platen3)
  let platen2 = v(xtrim.platen2)
  let platen1 = v(xtrim.platen1)
  let platen0 = v(xtrim.platen0)
  wrdata phtrim_tran_$cm carpt carnt platep4 platep3 platep2 platep1 platep0 platen4 platen3 platen2 platen1 platen0
  destroy all
end
.endc
.end
