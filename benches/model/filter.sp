* model filter: gain from the core's outputs, time constant, output range, REF
.include netlist/lpf.spice
* vgcm, the core output common mode, is set by the model bench from the core run


vsup vdd 0 {vdd}
xbias vdd 0 nb pb bias

* core output stand-in: its common mode behind 11 kohm of rppd a side
vdm dm 0 dc 0 ac 0
bgp gps 0 v = {vgcm} + v(dm)/2
bgn gns 0 v = {vgcm} - v(dm)/2
xrgp gps gp 0 rppd w=5u l=212u mm_ok=0
xrgn gns gn 0 rppd w=5u l=212u mm_ok=0

xdut vdd 0 gp gn out ref nb pb lpf
rload out 0 50k
cload out 0 20p
iout 0 out dc 0 ac 0
iref 0 ref dc 0 ac 0

.control
set strict_errorhandling
optran 1 1 1 0 0 0

op
let ratio = v(ref) / v(vdd)
echo "ref_ratio = $&ratio"
let vhigh = @vsup[dc]

* DC gain from the pins, two points about +-FS
alter vdm dc = 0.046
op
let up = v(out) - v(ref)
let upin = v(gp) - v(gn)
set up = "$&up"
set upin = "$&upin"
alter vdm dc = -0.046
op
let glpf = ($up - (v(out) - v(ref))) / ($upin - (v(gp) - v(gn)))
echo "glpf = $&glpf"
alter vdm dc = 0

* pole from the -3 dB point, referred to the pins
alter @vdm[acmag] = 1
ac dec 50 1 1meg
let h = mag((v(out) - v(ref)) / (v(gp) - v(gn)))
let hcorner = h[0] / sqrt(2)
meas ac f3db when h=hcorner fall=1
let tau = 1 / (2 * pi * f3db)
echo "tau = $&tau"
alter @vdm[acmag] = 0

* output and REF impedances at 10 Hz
alter @iout[acmag] = 1
ac lin 1 10 10
let zout = mag(v(out))
echo "rout = $&zout"
alter @iout[acmag] = 0
alter @iref[acmag] = 1
ac lin 1 10 10
let zref = mag(v(ref))
echo "rref = $&zref"
alter @iref[acmag] = 0

* output range: OUT while the loop still closes to within 2 mV
op
let offset = v(xdut.sp) - v(xdut.sn)
set offset0 = "$&offset"
dc vdm -0.16 0.16 0.5m
let err = abs(v(xdut.sp) - v(xdut.sn) - $offset0)
let held = err lt 2e-3
let highest = vecmax(held * v(out))
let lowest = vecmin(v(out) + 10 * (1 - held))
echo "out_max = $&highest"
echo "out_min = $&lowest"
.endc
.end
