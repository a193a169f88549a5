* coretran: core transfer with the full carrier
.param fc=50k fs=0.2 frac=0
.option method=gear reltol=1e-4

.include benches/core_fixture.spice

.control
set strict_errorhandling
optran 1 1 1 0 0 0
set wr_vecnames
set wr_singlescale
save gp gn

* one run per step; the post script averages the last four carrier cycles
foreach fraction -0.75 -0.375 0 0.375 0.75
  alterparam frac = $fraction
  reset
  tran 20n 100u 0 20n
  let output = v(gp) - v(gn)
  wrdata coretran_$fraction output
end
.endc
.end
