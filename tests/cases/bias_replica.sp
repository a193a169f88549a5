* bias_replica: the replicas against the devices they copy, schematic bias at tt, NB held down for 2 us
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.include ../../netlist/bias.spice
.include ../../benches/biasreplica.spice
.temp 27

vsup vdd 0 pwl(0 0 1u 3.3)
xdut vdd 0 nb pb bias
cnb nb 0 150f
cpb pb 0 150f

* 1 kohm from NB to ground until 2 us, so the start-up branch must inject
bhold nb 0 i = v(nb) * 1m * (time < 2u ? 1 : 0)
xreplica nb pb xdut.st kdbiasreplica

.control
set strict_errorhandling
optran 1 1 1 0 0 0
save @n.xdut.xm1.nsg13_hv_nmos[ids] @n.xdut.xms3.nsg13_hv_nmos[ids] @n.xdut.xms1.nsg13_hv_nmos[ids]
+ @n.xreplica.xib.nsg13_hv_nmos[ids] @n.xreplica.xpullup.nsg13_hv_nmos[ids] @n.xreplica.xinject.nsg13_hv_nmos[ids]
tran 2n 5u 0 2n
let bias = @n.xdut.xm1.nsg13_hv_nmos[ids]
let pullup = @n.xdut.xms3.nsg13_hv_nmos[ids]
let inject = @n.xdut.xms1.nsg13_hv_nmos[ids]
let bias_error = vecmax(abs(@n.xreplica.xib.nsg13_hv_nmos[ids] - bias))
let pullup_error = vecmax(abs(@n.xreplica.xpullup.nsg13_hv_nmos[ids] - pullup))
let inject_error = vecmax(abs(@n.xreplica.xinject.nsg13_hv_nmos[ids] - inject))
let bias_end = bias[length(bias) - 1]
let inject_max = vecmax(inject)
let pullup_end = pullup[length(pullup) - 1]
echo "bias_end = $&bias_end"
echo "inject_max = $&inject_max"
echo "pullup_end = $&pullup_end"
echo "bias_error = $&bias_error"
echo "pullup_error = $&pullup_error"
echo "inject_error = $&inject_error"
.endc
.end
