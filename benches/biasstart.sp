* biasstart: the bias alone on fast and slow supply ramps, loaded by a mirror on each output
.include benches/biasreplica.spice

.param tramp=1u
.option method=gear reltol=1e-4

* supply ramp from 0 through 1 ohm
vsup vs 0 dc {vdd} pwl(0 0 {tramp} {vdd})
rsup vs vdd 1
vmid mid 0 dc {vdd/2} pwl(0 0 {tramp} {vdd/2})

xdut vdd 0 nb pb bias

* NB and PB routes to the blocks
xwnb nb 0 cparasitic c=150f
xwpb pb 0 cparasitic c=150f

* one mirror of each kind, sized as the bias's own, drains at mid supply
xloadn mid nb 0 0 sg13_hv_nmos w=4u l=2u ng=1
xloadp mid pb vdd vdd sg13_hv_pmos w=8u l=2u ng=1

* bias current and start-up branch, read on replicas
xreplica nb pb xdut.st kdbiasreplica

.control
set strict_errorhandling
optran 1 1 1 0 0 0
set failed = 0

* conducting state at this corner
op
let ib = @n.xreplica.xib.nsg13_hv_nmos[ids]
set ibop = "$&ib"
let inb_ua = @n.xloadn.nsg13_hv_nmos[ids]*1e6
let ipb_ua = @n.xloadp.nsg13_hv_pmos[ids]*1e6
let ipullup_na = @n.xreplica.xpullup.nsg13_hv_nmos[ids]*1e9
let vst = v(xdut.st)
print inb_ua ipb_ua ipullup_na vst

if ib < 5.1e-6
  echo "error: operating point at $ibop A is not the conducting state"
  set failed = 1
end
if ib > 20.4e-6
  echo "error: operating point at $ibop A is out of the bias window"
  set failed = 1
end
* A start-up node that is not the bias's own would float at 0 V and read no current.
if ipullup_na < 1
  echo "error: no pull-up current at ST, so the replicas do not see the start-up branch"
  set failed = 1
end
if $failed = 1
  quit 1
end

* same ramps and records as the channel's start-up bench
set wr_vecnames
set wr_singlescale
foreach ramp 1e-6 1e-3
  alterparam tramp = $ramp
  reset
  save @n.xreplica.xib.nsg13_hv_nmos[ids] @n.xreplica.xpullup.nsg13_hv_nmos[ids] @n.xreplica.xinject.nsg13_hv_nmos[ids] vsup#branch
  let tstop = $ramp + 60e-6
  let tmax = $ramp/10000 + 10e-9
  tran 10n $&tstop 0 $&tmax

  let ib = @n.xreplica.xib.nsg13_hv_nmos[ids]
  let istart = abs(@n.xreplica.xpullup.nsg13_hv_nmos[ids]) + abs(@n.xreplica.xinject.nsg13_hv_nmos[ids])
  let idd = -vsup#branch
  let ib_op = ib*0 + $ibop
  wrdata startup_$ramp ib istart idd ib_op
end
.endc
.end
