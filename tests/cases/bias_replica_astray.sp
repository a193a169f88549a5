* bias_replica_astray: the replicas pointed at a node that is not the start-up node
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.include ../../netlist/bias.spice
.include ../../benches/biasreplica.spice
.option rshunt=1e12
.temp 27

vdd vdd 0 3.3
xdut vdd 0 nb pb bias
xreplica nb pb xdut.nost kdbiasreplica

.control
set strict_errorhandling
optran 1 1 1 0 0 0
op
let pullup_na = @n.xreplica.xpullup.nsg13_hv_nmos[ids] * 1e9
echo "pullup_na = $&pullup_na"
.endc
.end
