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

* One run per step, 2 us of start-up and then one carrier cycle for the post
* script to average. From 2 us on that cycle's mean was within 0.13 uV of the
* mean of cycles two to five at every corner (389b361, coretran, 100 us runs).
foreach fraction -0.75 -0.375 0 0.375 0.75
  alterparam frac = $fraction
  reset
  tran 20n 22u 0 20n
  let output = v(gp) - v(gn)
  wrdata coretran_$fraction output
end
.endc
.end
