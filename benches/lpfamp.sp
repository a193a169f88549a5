* lpfamp: loop gain of the filter amplifier as a unity-gain follower with the OUT load
vsup vdd 0 {vdd}

* NB and PB held by diodes of the bias block's sizes at its 10 uA, as in the
* core's bench, so that this bench needs no undrawn cell
inb vdd nb 10u
xnb nb nb 0 0 sg13_hv_nmos w=4u l=2u ng=1
ipb pb 0 10u
xpb pb pb vdd vdd sg13_hv_pmos w=8u l=2u ng=1

* inputs at the filter's 0.6 V, OUT held at half the supply by the probe's DC
vcm inp 0 0.6
xdut vdd 0 inp fb ao nb pb lpfamp
rload ao 0 50k
cload ao 0 20p

* Tian probe between the output and INN
vmx m ao 0
vinj fb m dc {0.6 - vdd/2} ac 0
iinj 0 m dc 0 ac 0

.control
set strict_errorhandling
optran 1 1 1 0 0 0
op
let out_v = v(ao)
print out_v

alter @vinj[acmag] = 1
ac dec 40 1 1g
set plotv = $curplot
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 1 1g
let tv = -{$plotv}.v(m)/{$plotv}.v(fb)
let ti = -i(vmx)/i(vinj)
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_mag = mag(loop)
let loop_phase = cph(loop)*180/pi

let a0_db = 20*log10(loop_mag[0])
meas ac t100k find loop_mag at=100k
let gbw_mhz = t100k*0.1
meas ac ugf when loop_mag=1 fall=1
meas ac phase_ugf find loop_phase at=ugf
let ugf_mhz = ugf*1e-6
let pm_deg = 180 + phase_ugf
print a0_db gbw_mhz ugf_mhz pm_deg
.endc
.end
