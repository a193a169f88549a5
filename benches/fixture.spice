* fixture
* Bridge, excitation and carrier feed of the testbenches. DCTL sets the
* imbalance d (volts read as a ratio): BP - BN = d (EP - EN).
.subckt kdfixture BP BN CARP CARN DCTL vcm=1.2 vexc=1.0 held=0 fc=50k quad=0 arm=14.3u

* The arms move from 0.6 to 1.5 kohm over the corners, so each source is raised
* by the drop across its 50 ohm into the bridge as it is at this corner. A spare
* arm at 0.5 mA reads the bridge resistance, 0.5 V a kohm, floored at 0.2 kohm
* for the operating-point iterations. held=1 parks the excitation at its peak.
iarm 0 rarm 0.5m
xarm0 rarm 0 0 rhigh w=20u l={arm} mm_ok=0
bexp exps 0 v = ({vcm}) + ({vexc}) / 2 * (v(rarm) + 0.05) / max(v(rarm), 0.1) * ({held} + (1 - {held}) * sin(2 * pi * {fc} * time))
bexn exns 0 v = ({vcm}) - ({vexc}) / 2 * (v(rarm) + 0.05) / max(v(rarm), 0.1) * ({held} + (1 - {held}) * sin(2 * pi * {fc} * time))
rexp exps ep 50
rexn exns en 50

* arms of 1 kohm rhigh at 14.3 um, 20 um wide, drawing no mismatch
xarm1 ep bpa 0 rhigh w=20u l={arm} mm_ok=0
xarm2 bpa en 0 rhigh w=20u l={arm} mm_ok=0
xarm3 ep bn 0 rhigh w=20u l={arm} mm_ok=0
xarm4 bn en 0 rhigh w=20u l={arm} mm_ok=0

* Imbalance in series with one output, scaling the excitation. quad=1 makes it
* a quadrature signal of the same size, 90 deg ahead of the excitation, as a
* capacitive imbalance of the bridge and its cable would give.
bimb bp bpa v = v(dctl) * ((1 - {quad}) * (v(ep) - v(en)) + {quad} * {vexc} * cos(2 * pi * {fc} * time))

* carrier sensed at the bridge terminals through 1 kohm, so it is the 1.0 V excitation
rcarp ep carp 1k
rcarn en carn 1k
.ends kdfixture

* range code pins, each from {vdd} or 0 through 1 kohm
.subckt kdrng RNG1 RNG0 rng1=0 rng0=0
vrng1 rng1s 0 {vdd * rng1}
vrng0 rng0s 0 {vdd * rng0}
rrng1 rng1s RNG1 1k
rrng0 rng0s RNG0 1k
.ends kdrng

* trim code pins, PH4 first, each from {vdd} or 0 through 1 kohm
.subckt kdtrim PH4 PH3 PH2 PH1 PH0 code=0
vph4 ph4s 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}
vph3 ph3s 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vph2 ph2s 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vph1 ph1s 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vph0 ph0s 0 {vdd * (code - 2 * floor(code / 2))}
rph4 ph4s PH4 1k
rph3 ph3s PH3 1k
rph2 ph2s PH2 1k
rph1 ph1s PH1 1k
rph0 ph0s PH0 1k
.ends kdtrim
