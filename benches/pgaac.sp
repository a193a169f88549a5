* pgaac: closed-loop gain of the pga at 50 kHz
.include netlist/pga.spice

* supply and bias
VSUP VDD 0 {vdd}
VGND VSS 0 0
XBIAS VDD VSS NB PB bias

* bridge stand-in, signal in series with one output
VEXP EXP 0 1.2
VEXN EXN 0 1.2
RSEP EXP EP 50
RSEN EXN EN 50
XARM1 EP BP VSS rhigh w=20u l=14.5u b=0 mm_ok=0
XARM2 BP EN VSS rhigh w=20u l=14.5u b=0 mm_ok=0
XARM3 EP BN VSS rhigh w=20u l=14.5u b=0 mm_ok=0
XARM4 BN EN VSS rhigh w=20u l=14.5u b=0 mm_ok=0
VSIG INP BP dc 0 ac 1

* range pins
VRANGE RSRC 0 {vdd}
RRANGE RSRC RANGE 1k
VRNG1 R1SRC 0 0
RRNG1 R1SRC RNG1 1k
VRNG0 R0SRC 0 0
RRNG0 R0SRC RNG0 1k

XPGA VDD VSS INP BN RANGE RNG1 RNG0 AOP AON NB PB pga

* The sixteen-unit strings start far off in a cold operating point and some
* mismatch seeds then fail to converge, so the amplifier and string nodes start
* near the output common mode.
.nodeset v(xpga.sp)={vdd*4/11} v(xpga.dp)={vdd*4/11} v(aop)={vdd*4/11} v(xpga.xnet.ap)={vdd*4/11} v(xpga.xnet.bp)={vdd*4/11} v(xpga.xnet.f2p)={vdd*4/11}
.nodeset v(xpga.xnet.f3p)={vdd*4/11} v(xpga.xnet.f5p)={vdd*4/11} v(xpga.xnet.f6p)={vdd*4/11} v(xpga.xnet.f7p)={vdd*4/11} v(xpga.xnet.f8p)={vdd*4/11} v(xpga.xnet.f9p)={vdd*4/11}
.nodeset v(xpga.xnet.f10p)={vdd*4/11} v(xpga.xnet.f11p)={vdd*4/11} v(xpga.xnet.f12p)={vdd*4/11} v(xpga.xnet.f13p)={vdd*4/11} v(xpga.xnet.f14p)={vdd*4/11} v(xpga.xnet.f15p)={vdd*4/11}
.nodeset v(xpga.sn)={vdd*4/11} v(xpga.dn)={vdd*4/11} v(aon)={vdd*4/11} v(xpga.xnet.an)={vdd*4/11} v(xpga.xnet.bn)={vdd*4/11} v(xpga.xnet.f2n)={vdd*4/11}
.nodeset v(xpga.xnet.f3n)={vdd*4/11} v(xpga.xnet.f5n)={vdd*4/11} v(xpga.xnet.f6n)={vdd*4/11} v(xpga.xnet.f7n)={vdd*4/11} v(xpga.xnet.f8n)={vdd*4/11} v(xpga.xnet.f9n)={vdd*4/11}
.nodeset v(xpga.xnet.f10n)={vdd*4/11} v(xpga.xnet.f11n)={vdd*4/11} v(xpga.xnet.f12n)={vdd*4/11} v(xpga.xnet.f13n)={vdd*4/11} v(xpga.xnet.f14n)={vdd*4/11} v(xpga.xnet.f15n)={vdd*4/11}

* core input stand-in, 2 pF of cparasitic per side
XLOADP AOP VSS cparasitic c=2p
XLOADN AON VSS cparasitic c=2p

.control
set strict_errorhandling
optran 1 1 1 0 0 0
save v(aop) v(aon)
set failed = 0
let vhigh = @vsup[dc]
set vhigh = "$&vhigh"

* codes as RANGE, RNG1, RNG0. Codes 01 and 10 are run with RANGE against
* them, so a decoder that drops one of the pins reads the wrong gain.

* range hi, 00 with RANGE = 1
alter vrange dc = $vhigh
alter vrng1 dc = 0
alter vrng0 dc = 0
op
let vocm = (v(aop) + v(aon))/2
set vocmhi = "$&vocm"
ac lin 1 50k 50k
let gain = v(aon) - v(aop)
let gmag = mag(gain)
let gip = real(gain)
let gq = imag(gain)
set ghi = "$&gmag"
set ghiip = "$&gip"
set ghiq = "$&gq"

* range lo, 00 with RANGE = 0
alter vrange dc = 0
alter vrng1 dc = 0
alter vrng0 dc = 0
op
let vocm = (v(aop) + v(aon))/2
set vocmlo = "$&vocm"
ac lin 1 50k 50k
let gain = v(aon) - v(aop)
let gmag = mag(gain)
let gip = real(gain)
let gq = imag(gain)
set glo = "$&gmag"
set gloip = "$&gip"
set gloq = "$&gq"

* range x, 11
alter vrange dc = 0
alter vrng1 dc = $vhigh
alter vrng0 dc = $vhigh
op
let vocm = (v(aop) + v(aon))/2
set vocmx = "$&vocm"
ac lin 1 50k 50k
let gain = v(aon) - v(aop)
let gmag = mag(gain)
let gip = real(gain)
let gq = imag(gain)
set gx = "$&gmag"
set gxip = "$&gip"
set gxq = "$&gq"

* code 01, gain 10
alter vrange dc = $vhigh
alter vrng1 dc = 0
alter vrng0 dc = $vhigh
op
ac lin 1 50k 50k
let gain = v(aon) - v(aop)
let gmag = mag(gain)
let gip = real(gain)
let gq = imag(gain)
set gc01 = "$&gmag"
set gc01ip = "$&gip"
set gc01q = "$&gq"

* code 10, gain 40
alter vrange dc = 0
alter vrng1 dc = $vhigh
alter vrng0 dc = 0
op
ac lin 1 50k 50k
let gain = v(aon) - v(aop)
let gmag = mag(gain)
let gip = real(gain)
let gq = imag(gain)
set gc10 = "$&gmag"
set gc10ip = "$&gip"
set gc10q = "$&gq"

* AOP - AON = -G (INP - INN), so the in-phase part of AON - AOP is the gain
if $ghiip <= 0
  echo "error: range hi gain is not inverting"
  set failed = 1
end
if $gloip <= 0
  echo "error: range lo gain is not inverting"
  set failed = 1
end
if $gxip <= 0
  echo "error: range x gain is not inverting"
  set failed = 1
end
if $failed = 0
  let ratio = $ghiip/$gloip
  let ratiox = $gxip/$ghiip
  let ratiomag = $ghi/$glo
  let ratioxmag = $gx/$ghi
  echo "gain_hi = $ghi"
  echo "gain_hi_inphase = $ghiip"
  echo "gain_lo = $glo"
  echo "gain_lo_inphase = $gloip"
  echo "gain_x = $gx"
  echo "gain_x_inphase = $gxip"
  echo "gain_code01 = $gc01ip"
  echo "gain_code10 = $gc10ip"
  echo "ratio_ac = $&ratio"
  echo "ratio_x_ac = $&ratiox"
  echo "ratio_mag = $&ratiomag"
  echo "ratio_x_mag = $&ratioxmag"
  echo "vocm_v = $vocmhi"
  echo "vocm_lo_v = $vocmlo"
  echo "vocm_x_v = $vocmx"
  echo "info: quadrature parts hi $ghiq lo $gloq x $gxq"
end
if $failed = 1
  quit 1
end
quit 0
.endc
.end
