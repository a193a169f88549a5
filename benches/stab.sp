* stab: loop gains of the amplifier (differential and CMFB) and of the filter
.include benches/fixture.spice

vdd vdd 0 {vdd}
xbias vdd 0 nb pb bias

* balanced bridge, carrier at its mid value (AC analysis only)
xfix bp bn carp carn dctl kdfixture
vd dctl 0 0
vsig inp bp dc 0 ac 0
vrange rngs 0 {vdd}
rrange rngs range 1k
vrng1 rng1s 0 0
rrng1 rng1s rng1 1k
vrng0 rng0s 0 0
rrng0 rng0s rng0 1k

* amplifier and network, fdamp INN on SP for an inverting loop
xamp vdd 0 sn sp xp xn nb pb cmx cmy rx fdamp
xnet vdd 0 inp bn sp sn dp dn aop aon range rng1 rng0 rx pganet

* DC servo, its return to SP through a probe
xservo vdd 0 aop aon ssp sn nb pb servo

* real core as the amplifier's load, real filter with OUT loaded
xcore vdd 0 aon aop carp carn gp gn nb pb core
xfamp vdd 0 fsp fsn fo nb pb lpfamp
xfnet vdd 0 gp gn fsp fsn out ref lpfnet
rload out 0 50k
cload out 0 20p

* Tian probes, series voltage and shunt current injection: differential at the
* amplifier outputs (driven antisymmetrically), CM between CMS and CMI, filter
* between lpfamp's output and OUT
vmxp mp xp 0
vinjp dp mp dc 0 ac 0
iinjp 0 mp dc 0 ac 0
vmxn mn xn 0
vinjn dn mn dc 0 ac 0 180
iinjn 0 mn dc 0 ac 0 180
vmxc mc cmx 0
vinjc cmy mc dc 0 ac 0
iinjc 0 mc dc 0 ac 0
vmxf mf fo 0
vinjf out mf dc 0 ac 0
iinjf 0 mf dc 0 ac 0

* The servo returns single-ended, OUT to SP and its REF to SN, so one probe
* between its SP port and the summing node breaks its loop.
vmxs ms ssp 0
vinjs sp ms dc 0 ac 0
iinjs 0 ms dc 0 ac 0

.control
set strict_errorhandling
optran 1 1 1 0 0 0
set wr_vecnames
set wr_singlescale
save v(mp) v(dp) i(vmxp) i(vinjp) v(mc) v(cmy) i(vmxc) i(vinjc) v(mf) v(out) i(vmxf) i(vinjf) v(xp) v(xn) v(sp) v(sn) v(ms) i(vmxs) i(vinjs)
* return ratio T = (Tv Ti - 1)/(Tv + Ti + 2), Tv = -v(x)/v(y), Ti = -i(x)/i(y)
op
let vhigh = @vdd[dc]
set vhigh = "$&vhigh"

* ranges hi, lo and x (RNG1 = RNG0 = 1, coded 2 here)
foreach range 1 0 2
  set tag = $range
  if $range = 1
    alter vrange dc = $vhigh
  end
  if $range = 0
    alter vrange dc = 0
  end
  if $range = 2
    alter vrng1 dc = $vhigh
    alter vrng0 dc = $vhigh
    set tag = x
  end

  * differential loop
  alter @vinjp[acmag] = 1
  alter @vinjn[acmag] = 1
  ac dec 40 10 2g
  set plotv = $curplot
  alter @vinjp[acmag] = 0
  alter @vinjn[acmag] = 0
  alter @iinjp[acmag] = 1
  alter @iinjn[acmag] = 1
  ac dec 40 10 2g
  alter @iinjp[acmag] = 0
  alter @iinjn[acmag] = 0
  let tv = -{$plotv}.v(mp)/{$plotv}.v(dp)
  let ti = -i(vmxp)/i(vinjp)
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let loop_mag = mag(loop)
  let loop_phase = cph(loop)*180/pi
  wrdata stab_dm_$tag loop_mag loop_phase

  * CMFB loop
  alter @vinjc[acmag] = 1
  ac dec 40 10 2g
  set plotv = $curplot
  alter @vinjc[acmag] = 0
  alter @iinjc[acmag] = 1
  ac dec 40 10 2g
  alter @iinjc[acmag] = 0
  let tv = -{$plotv}.v(mc)/{$plotv}.v(cmy)
  let ti = -i(vmxc)/i(vinjc)
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let loop_mag = mag(loop)
  let loop_phase = cph(loop)*180/pi
  wrdata stab_cm_$tag loop_mag loop_phase

  * amplifier gain inside the closed loop, for A0 and GBW
  alter @vsig[acmag] = 1
  ac dec 40 1 2g
  alter @vsig[acmag] = 0
  let gain = (v(xp) - v(xn))/(v(sn) - v(sp))
  let loop_mag = mag(gain)
  let loop_phase = cph(gain)*180/pi
  wrdata stab_amp_$tag loop_mag loop_phase
end

* DC servo loop in range x, where its loop gain is highest
alter @vinjs[acmag] = 1
ac dec 20 0.01 10meg
set plotv = $curplot
alter @vinjs[acmag] = 0
alter @iinjs[acmag] = 1
ac dec 20 0.01 10meg
alter @iinjs[acmag] = 0
let tv = -{$plotv}.v(ms)/{$plotv}.v(sp)
let ti = -i(vmxs)/i(vinjs)
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_mag = mag(loop)
let loop_phase = cph(loop)*180/pi
wrdata stab_servo_x loop_mag loop_phase

* filter loop
alter @vinjf[acmag] = 1
ac dec 40 1 1g
set plotv = $curplot
alter @vinjf[acmag] = 0
alter @iinjf[acmag] = 1
ac dec 40 1 1g
alter @iinjf[acmag] = 0
let tv = -{$plotv}.v(mf)/{$plotv}.v(out)
let ti = -i(vmxf)/i(vinjf)
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_mag = mag(loop)
let loop_phase = cph(loop)*180/pi
wrdata stab_lpf loop_mag loop_phase
.endc
.end
