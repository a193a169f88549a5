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

* range pin
VRANGE RSRC 0 {vdd}
RRANGE RSRC RANGE 1k

XPGA VDD VSS INP BN RANGE AOP AON NB PB pga

* core input stand-in, 2 pF of cparasitic per side
XLOADP AOP VSS cparasitic c=2p
XLOADN AON VSS cparasitic c=2p

.control
set strict_errorhandling
optran 1 1 1 0 0 0
save v(aop) v(aon)
set failed = 0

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

alter vrange dc = 0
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

* AOP - AON = -G (INP - INN), so the in-phase part of AON - AOP is the gain
if $ghiip <= 0
  echo "error: range hi gain is not inverting"
  set failed = 1
end
if $gloip <= 0
  echo "error: range lo gain is not inverting"
  set failed = 1
end
if $failed = 0
  let ratio = $ghiip/$gloip
  let ratiomag = $ghi/$glo
  echo "gain_hi = $ghi"
  echo "gain_hi_inphase = $ghiip"
  echo "gain_lo = $glo"
  echo "gain_lo_inphase = $gloip"
  echo "ratio_ac = $&ratio"
  echo "ratio_mag = $&ratiomag"
  echo "vocm_v = $vocmhi"
  echo "vocm_lo_v = $vocmlo"
  echo "info: quadrature parts hi $ghiq lo $gloq"
end
if $failed = 1
  quit 1
end
quit 0
.endc
.end
