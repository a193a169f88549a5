* fixture
* Bridge, excitation and carrier feed of the testbenches. DCTL sets the
* imbalance d (volts read as a ratio): BP - BN = d (EP - EN).
.subckt kdfixture BP BN CARP CARN DCTL vcm=1.2 vexc=1.0 held=0 fc=50k

* The sources are raised by the drop across their 50 ohm into the 0.98 kohm
* bridge, so vexc arrives at EP - EN. held=1 parks the excitation at its peak.
.param vsrc={vexc*(980+100)/980}
vexp exps 0 dc {vcm + held*vsrc/2} sin({vcm + held*vsrc/2} {(1-held)*vsrc/2} {fc})
vexn exns 0 dc {vcm - held*vsrc/2} sin({vcm - held*vsrc/2} {-(1-held)*vsrc/2} {fc})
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
