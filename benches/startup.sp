* startup: bias start-up of the whole channel on fast and slow supply ramps
.include netlist/pga.spice
.include netlist/lpf.spice
.include netlist/kindemod.spice
.include benches/fixture.spice
.include benches/biasreplica.spice

.param tramp=1u rng1=0 rng0=0 code=0
.option method=gear reltol=1e-4

* supply ramp from 0 through 1 ohm, RANGE tied high and ramping with it
vsup vs 0 dc {vdd} pwl(0 0 {tramp} {vdd})
rsup vs vdd 1
vrange rngs 0 dc {vdd} pwl(0 0 {tramp} {vdd})
rrange rngs range 1k
vd dctl 0 0

xfix inp inn carp carn dctl kdfixture
xrng rng1 rng0 kdrng rng1={rng1} rng0={rng0}
xtrim ph4 ph3 ph2 ph1 ph0 kdtrim code={code}
xdut vdd 0 inp inn carp carn range rng1 rng0 ph4 ph3 ph2 ph1 ph0 out ref kindemod
rload out 0 50k
cload out 0 20p

* bias current and start-up branch, read on replicas
xreplica xdut.nb xdut.pb xdut.xbias.st kdbiasreplica

.control
set strict_errorhandling
optran 1 1 1 0 0 0
set failed = 0

* conducting state at this corner, from the operating point
op
let ib = @n.xreplica.xib.nsg13_hv_nmos[ids]
set ibop = "$&ib"
let ib_ua = ib*1e6
print ib_ua

* the bias runs at 10.2 uA at tt, and outside half to twice that it has not started
if ib < 5.1e-6
  echo "error: operating point at $ibop A is not the conducting state"
  set failed = 1
end
if ib > 20.4e-6
  echo "error: operating point at $ibop A is out of the bias window"
  set failed = 1
end
* A start-up node that is not the bias's own would float at 0 V and read no current.
let ipullup_na = @n.xreplica.xpullup.nsg13_hv_nmos[ids]*1e9
print ipullup_na
if ipullup_na < 1
  echo "error: no pull-up current at ST, so the replicas do not see the start-up branch"
  set failed = 1
end
if $failed = 1
  quit 1
end

* Fast and slow ramps, each followed by 30 us at full supply, where the post
* script finds the last exit from the band around this corner's conducting
* state. A bias that never settles then reads 30 us, over the 20 us row.
set wr_vecnames
set wr_singlescale
foreach ramp 1e-6 1e-3
  alterparam tramp = $ramp
  reset
  save @n.xreplica.xib.nsg13_hv_nmos[ids] @n.xreplica.xpullup.nsg13_hv_nmos[ids] @n.xreplica.xinject.nsg13_hv_nmos[ids] vsup#branch
  let tstop = $ramp + 30e-6
  * At 20 ns the fast ramp stopped on a step too small at ss_cold with the
  * extracted bias, so the largest step is 10 ns there.
  let tmax = $ramp/10000 + 10e-9
  tran 10n $&tstop 0 $&tmax

  * bias current, start-up branch, supply current, conducting-state value
  let ib = @n.xreplica.xib.nsg13_hv_nmos[ids]
  let istart = abs(@n.xreplica.xpullup.nsg13_hv_nmos[ids]) + abs(@n.xreplica.xinject.nsg13_hv_nmos[ids])
  let idd = -vsup#branch
  let ib_op = ib*0 + $ibop
  wrdata startup_$ramp ib istart idd ib_op
end
.endc
.end
