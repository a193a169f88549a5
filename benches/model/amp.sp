* model amp: the amplifier in its loop, loaded by the core and filter
.include netlist/pga.spice
.include netlist/lpf.spice
.include netlist/kindemod.spice
.include benches/fixture.spice

vdd vdd 0 {vdd}
vrange rngs 0 {vdd}
rrange rngs range 1k

* balanced bridge with no excitation, so the carrier pins sit at the bridge's
* common mode and the quad is balanced
vd dctl 0 0
xfix bp inn carp carn dctl kdfixture vexc=0
vsig inp bp dc 0 ac 1
vrng1 rng1s 0 0
rrng1 rng1s rng1 1k
vrng0 rng0s 0 0
rrng0 rng0s rng0 1k
xtrim ph4 ph3 ph2 ph1 ph0 kdtrim
xdut vdd 0 inp inn carp carn range rng1 rng0 ph4 ph3 ph2 ph1 ph0 out ref kindemod
rload out 0 50k
cload out 0 20p

.control
set strict_errorhandling
optran 1 1 1 0 0 0

op
let idd = -i(vdd)
let vocm = (v(xdut.aop) + v(xdut.aon)) / 2
echo "idd = $&idd"
echo "vocm = $&vocm"

* gate capacitance of one input device, the summing node's load
let cin = @n.xdut.xpga.xamp.xminn.nsg13_hv_pmos[cgg]
echo "cin = $&cin"
let vhigh = @vdd[dc]
set vhigh = "$&vhigh"

* Open-loop gain read in the loop, (DP - DN) / (SN - SP). The input current
* through vsig gives the input and feedback resistances on the driven side at
* 50 kHz, where the servo's return carries no part of it. Ranges hi, lo and
* x (2 here).
foreach range 1 0 2
  if $range = 0
    alter vrange dc = 0
  end
  if $range = 2
    alter vrange dc = $vhigh
    alter vrng1 dc = $vhigh
    alter vrng0 dc = $vhigh
  end

  ac lin 1 10 10
  let gain = (v(xdut.xpga.dp) - v(xdut.xpga.dn)) / (v(xdut.xpga.sn) - v(xdut.xpga.sp))
  let a0 = real(gain)
  echo "a0_$range = $&a0"

  ac lin 1 50k 50k
  let current = -i(vsig)
  let rin = real((v(inp) - v(xdut.xpga.sp)) / current)
  let rf = real((v(xdut.xpga.sp) - v(xdut.aop)) / current)
  echo "rin_$range = $&rin"
  echo "rf_$range = $&rf"
  let gain = (v(xdut.xpga.dp) - v(xdut.xpga.dn)) / (v(xdut.xpga.sn) - v(xdut.xpga.sp))
  let are = real(gain)
  let aim = imag(gain)
  echo "a_re_$range = $&are"
  echo "a_im_$range = $&aim"

  * the Kelvin outputs behind the driven tap
  let kelvin = (v(xdut.aop) - v(xdut.aon)) / (v(xdut.xpga.dp) - v(xdut.xpga.dn))
  let lag = -180 / pi * cph(kelvin)
  echo "kelvin_$range = $&lag"
end
.endc
.end
