* corebal: core output at balance, no X signal and the carrier at its mid level
.param fc=50k fs=0.2 frac=0
.option method=gear reltol=1e-4
.include benches/core_fixture.spice

* With X balanced each quad pair splits its current evenly at any carrier level,
* so GP - GN here is the loads' and their wiring's own imbalance.
.control
set strict_errorhandling
op
let balance_uv = 1e6 * (v(gp) - v(gn))
print balance_uv
.endc
.end
