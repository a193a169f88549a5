* lpfac: low-pass gain, time constant, REF and output range
.include netlist/lpf.spice

vsup vdd 0 {vdd}
xbias vdd 0 nb pb bias

* core output stand-in: 0.55 V behind 11 kohm of rppd a side
vdm dm 0 dc 0 ac 0
bgp gps 0 v = 0.55 + v(dm)/2
bgn gns 0 v = 0.55 - v(dm)/2
xrgp gps gp 0 rppd w=5u l=212u mm_ok=0
xrgn gns gn 0 rppd w=5u l=212u mm_ok=0

xdut vdd 0 gp gn out ref nb pb lpf

* output load
rload out 0 50k
cload out 0 20p

.control
set strict_errorhandling
optran 1 1 1 0 0 0
set failed = 0

* REF at balance
op
let ref_v = v(ref)
print ref_v
let off0 = v(xdut.sp) - v(xdut.sn)
set offset0 = "$&off0"
let outref0 = v(out) - v(ref)
echo "info: OUT - REF at balance $&outref0 V"

* DC gain from two points at about +-FS
alter vdm dc = 0.046
op
let up = v(out) - v(ref)
let upin = v(gp) - v(gn)
set up = "$&up"
set upin = "$&upin"
alter vdm dc = -0.046
op
let dc_gain = ($up - (v(out) - v(ref)))/($upin - (v(gp) - v(gn)))
print dc_gain
alter vdm dc = 0

* pole from the -3 dB point
alter @vdm[acmag] = 1
ac dec 50 1 1meg
let h = mag((v(out) - v(ref))/(v(gp) - v(gn)))
let hcorner = h[0]/sqrt(2)
meas ac f3db when h=hcorner fall=1
let tau_ms = 1e3/(2*pi*f3db)
print tau_ms
alter @vdm[acmag] = 0

* output range: the highest OUT at which the loop still closes to within 2 mV
dc vdm -0.12 0.16 0.5m
let err = abs(v(xdut.sp) - v(xdut.sn) - $offset0)
let held = err lt 2e-3
let out_max_v = vecmax(held*v(out))
print out_max_v
let lowest = vecmin(v(out) + 10*(1 - held))
echo "info: lowest OUT with the loop closed $&lowest V"
if held[length(held)-1] > 0
  echo "error: sweep ends before the output saturates"
  set failed = 1
end

if $failed = 1
  quit 1
end
quit 0
.endc
.end
