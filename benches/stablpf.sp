* stablpf: loop gain of lpfamp with lpfnet
.include netlist/lpf.spice

vsup vdd 0 {vdd}
xbias vdd 0 nb pb bias

* core output stand-in at balance
vgp gps 0 0.55
vgn gns 0 0.55
xrgp gps gp 0 rppd w=5u l=212u mm_ok=0
xrgn gns gn 0 rppd w=5u l=212u mm_ok=0

* the lpf wiring with a Tian probe between the amplifier output XO and OUT
xamp vdd 0 sp sn xo nb pb lpfamp
xnet vdd 0 gp gn sp sn out ref lpfnet
vmx mx xo 0
vinj out mx dc 0 ac 0
iinj 0 mx dc 0 ac 0

* output load
rload out 0 50k
cload out 0 20p

.control
set strict_errorhandling
optran 1 1 1 0 0 0
save v(mx) v(out) i(vmx) i(vinj)
* T = (Tv Ti - 1)/(Tv + Ti + 2), Tv = -v(mx)/v(out), Ti = -i(vmx)/i(vinj)

alter @vinj[acmag] = 1
ac dec 40 1 1g
set plotv = $curplot
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 1 1g
alter @iinj[acmag] = 0
let tv = -{$plotv}.v(mx)/{$plotv}.v(out)
let ti = -i(vmx)/i(vinj)
let loop = (tv*ti - 1)/(tv + ti + 2)
let lmag = mag(loop)
let lph = cph(loop)*180/pi
let f = real(frequency)
let npt = length(f)

* first fall through unity, interpolated on log frequency
let k = 0
let pm = -1000
let fc = -1
while k < npt - 1
  if fc < 0
    if lmag[k] >= 1
      if lmag[k+1] < 1
        let x = -ln(lmag[k])/(ln(lmag[k+1]) - ln(lmag[k]))
        let fc = f[k]*(f[k+1]/f[k])^x
        let pm = 180 + lph[k] + x*(lph[k+1] - lph[k])
      end
    end
  end
  let k = k + 1
end

set failed = 0
if real(loop[0]) <= 1
  echo "error: loop gain at low frequency is not positive and large"
  set failed = 1
end
if fc < 0
  echo "error: loop gain never crosses unity"
  set failed = 1
end
let t0_db = db(lmag[0])
let fc_mhz = fc/1e6
echo "pm_lpf_deg = $&pm"
echo "info: crossing at $&fc_mhz MHz, loop gain at 1 Hz $&t0_db dB"
if $failed = 1
  quit 1
end
quit 0
.endc
.end
