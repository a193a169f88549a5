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
xdut vdd 0 inp inn carp carn range out ref kindemod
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
let vhigh = @vdd[dc]

* open-loop gain read in the loop, (DP - DN) / (SN - SP); the input current
* through vsig gives the input and feedback resistances on the driven side
foreach range 1 0
  if $range = 0
    alter vrange dc = 0
  end

  ac lin 1 10 10
  let gain = (v(xdut.xpga.dp) - v(xdut.xpga.dn)) / (v(xdut.xpga.sn) - v(xdut.xpga.sp))
  let current = -i(vsig)
  let a0 = real(gain)
  let rin = real((v(inp) - v(xdut.xpga.sp)) / current)
  let rf = real((v(xdut.xpga.sp) - v(xdut.aop)) / current)
  echo "a0_$range = $&a0"
  echo "rin_$range = $&rin"
  echo "rf_$range = $&rf"

  ac lin 1 50k 50k
  let gain = (v(xdut.xpga.dp) - v(xdut.xpga.dn)) / (v(xdut.xpga.sn) - v(xdut.xpga.sp))
  let are = real(gain)
  let aim = imag(gain)
  echo "a_re_$range = $&are"
  echo "a_im_$range = $&aim"
end
.endc
.end
