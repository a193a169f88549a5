* startup_wave: supply, bias and start-up branch waveforms of the startup bench, for doc/startup.png
.include netlist/pga.spice
.include netlist/lpf.spice
.include netlist/kindemod.spice
.include benches/fixture.spice
.include benches/biasreplica.spice

.param tramp=1u rng1=0 rng0=0 code=0
.option method=gear reltol=1e-4

* the startup bench's circuit, unchanged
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
xreplica xdut.nb xdut.pb xdut.xbias.st kdbiasreplica

.control
set strict_errorhandling
optran 1 1 1 0 0 0

* same ramps and time steps as the bench, with the supply node saved as well
set wr_vecnames
set wr_singlescale
foreach ramp 1e-6 1e-3
  alterparam tramp = $ramp
  reset
  save v(vdd) @n.xreplica.xib.nsg13_hv_nmos[ids] @n.xreplica.xpullup.nsg13_hv_nmos[ids] @n.xreplica.xinject.nsg13_hv_nmos[ids]
  let tstop = $ramp + 60e-6
  let tmax = $ramp/10000 + 10e-9
  tran 10n $&tstop 0 $&tmax

  let supply = v(vdd)
  let ib = @n.xreplica.xib.nsg13_hv_nmos[ids]
  let istart = abs(@n.xreplica.xpullup.nsg13_hv_nmos[ids]) + abs(@n.xreplica.xinject.nsg13_hv_nmos[ids])
  wrdata wave_$ramp supply ib istart
  let samples = length(time)
  print samples
end
.endc
.end
