* model channel: demodulated gain in both ranges, from -75% to +75% FS
.include benches/fixture.spice
.param rng=1 fs=0.005

vdd vdd 0 {vdd}
vrange rngs 0 {vdd*rng}
rrange rngs range 1k

* -75% FS until 3.2 ms, then +75% FS until 5.8 ms
vd dctl 0 pwl(0 {-0.75*fs} 3.2m {-0.75*fs} 3.201m {0.75*fs})
xfix inp inn carp carn dctl kdfixture
xdut vdd 0 inp inn carp carn range out ref dut
rload out 0 50k
cload out 0 20p

.control
set strict_errorhandling
optran 1 1 1 0 0 0
save out ref

foreach range 1 0
  if $range = 0
    alterparam rng=0
    alterparam fs=0.02
    reset
  end
  tran 0.4u 5.8m 0 0.4u
  let reading = v(out) - v(ref)
  meas tran low avg reading from=3.0m to=3.2m
  meas tran high avg reading from=5.6m to=5.8m
  echo "low_$range = $&low"
  echo "high_$range = $&high"
end
.endc
.end
