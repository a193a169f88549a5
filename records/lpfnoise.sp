* lpfnoise: the filter's own noise at OUT - REF at low frequency
.include netlist/lpfamp.spice
.include netlist/lpfnet.spice
.include netlist/lpf.spice
.include netlist/bias.spice

vsup vdd 0 {vdd}
xbias vdd 0 nb pb bias

* core output stand-in as in benches/lpfac.sp, 0.55 V behind 11 kohm a side,
* but noiseless: the core's loads are the front end's share
vdm dm 0 dc 0 ac 1
bgp gps 0 v = 0.55 + v(dm)/2
bgn gns 0 v = 0.55 - v(dm)/2
rgp gps gp 11k noisy=0
rgn gns gn 11k noisy=0

xdut vdd 0 gp gn out ref nb pb lpf
rload out 0 50k
cload out 0 20p

.control
set strict_errorhandling
optran 1 1 1 0 0 0
set wr_vecnames
set wr_singlescale

* the shape, 0.1 Hz to 100 kHz, fine enough to integrate 1/f noise
noise v(out, ref) vdm dec 50 0.1 100k
setplot noise1
wrdata lpfnoise_shape.dat onoise_spectrum

* 1 to 10 Hz on a linear grid, for the mean power there
noise v(out, ref) vdm lin 91 1 10
setplot noise3
wrdata lpfnoise_band.dat onoise_spectrum

* each device's share at 1 Hz, as benches/noise.sp prints them
noise v(out, ref) vdm lin 1 1 1 1
setplot noise5
let gain_peak = onoise_spectrum / inoise_spectrum
print all > lpfnoise_parts
.endc
.end
