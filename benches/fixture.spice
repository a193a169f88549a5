* fixture
* Bridge, excitation and carrier feed of the testbenches. DCTL sets the
* imbalance d (volts read as a ratio): BP - BN = d (EP - EN).
.subckt kdfixture BP BN CARP CARN DCTL vcm=1.2 vexc=1.0 held=0 fc=50k

* The arms move from 0.6 to 1.5 kohm over the corners, so each source is raised
* by the drop across its 50 ohm into the bridge as it is at this corner. A spare
* arm at 0.5 mA reads the bridge resistance, 0.5 V a kohm, floored at 0.2 kohm
* for the operating-point iterations. held=1 parks the excitation at its peak.
iarm 0 rarm 0.5m
xarm0 rarm 0 0 rhigh w=20u l=14.3u mm_ok=0
bexp exps 0 v = ({vcm}) + ({vexc}) / 2 * (v(rarm) + 0.05) / max(v(rarm), 0.1) * ({held} + (1 - {held}) * sin(2 * pi * {fc} * time))
bexn exns 0 v = ({vcm}) - ({vexc}) / 2 * (v(rarm) + 0.05) / max(v(rarm), 0.1) * ({held} + (1 - {held}) * sin(2 * pi * {fc} * time))
rexp exps ep 50
rexn exns en 50

* arms of 1 kohm rhigh, 20 um wide, drawing no mismatch
xarm1 ep bpa 0 rhigh w=20u l=14.3u mm_ok=0
xarm2 bpa en 0 rhigh w=20u l=14.3u mm_ok=0
xarm3 ep bn 0 rhigh w=20u l=14.3u mm_ok=0
xarm4 bn en 0 rhigh w=20u l=14.3u mm_ok=0

* imbalance in series with one output, scaling the excitation
bimb bp bpa v = v(dctl) * (v(ep) - v(en))

* carrier sensed at the bridge terminals through 1 kohm, so it is the 1.0 V excitation
rcarp ep carp 1k
rcarn en carn 1k
.ends kdfixture
