* servo
.subckt servo VDD VSS AOP AON SP SN NB PB

* sense followers
* AOP and AON are Kelvin taps behind the unused part of the string in the lower
* ranges, so a resistor to them would divide the 50 kHz signal. Gates take the
* sense instead, each in its own well so the follower gain stays near 1 and its
* gate capacitance is bootstrapped.
XMFP FP AOP VSS FP sg13_hv_pmos w=40u l=8u ng=4 $ 320 um2, its offset lands on AOP - AON
XMFN FN AON VSS FN sg13_hv_pmos w=40u l=8u ng=4 $ 320 um2, its offset lands on AOP - AON
XMSP FP PB VDD VDD sg13_hv_pmos w=16u l=4u ng=2 $ about 10 uA, long for matching
XMSN FN PB VDD VDD sg13_hv_pmos w=16u l=4u ng=2 $ about 10 uA, long for matching

* sense network, 20 Mohm a side as two halves around a differential capacitor
* XCD puts a second pole near 2 kHz, ten times above the loop crossing. Without
* it the integrator alone turns the 50 kHz gain by f(crossing)/50 kHz, 0.4 deg at
* ff_hot, where rhigh and cap_cmim are lowest.
XRS1P FP MP VSS rhigh w=0.5u l=3380u b=0 $ 10 Mohm, narrow: its mismatch only moves the corner
XRS2P MP INP VSS rhigh w=0.5u l=3380u b=0
XRS1N FN MN VSS rhigh w=0.5u l=3380u b=0
XRS2N MN INN VSS rhigh w=0.5u l=3380u b=0
XCD MP MN cap_cmim w=72.8u l=72.8u $ 8 pF, seen as 16 pF a side

* integrating capacitors, 8.2 pF
* The loop crosses near Rf / (2 pi Rreturn Rsense Ci), 4 and 16 times lower in
* ranges hi and lo. Ci sets 200 Hz in range x (236 kohm of feedback) at tt, and
* rhigh and cap_cmim move that to 125 Hz at ss_cold and 370 Hz at ff_hot.
XCIP INP REF cap_cmim w=74.1u l=74.1u
XCIN INN OUT cap_cmim w=74.1u l=74.1u

* return resistors, 1 Mohm each, into the summing nodes
* OUT returns to SP and REF to SN. At zero offset OUT sits at REF, so the two
* carry equal currents and inject no differential signal. REF sits at VDD/2, in
* the middle of the op-amp's output range, so a 3 sigma amplifier offset of
* about 1 mV (0.75 V of correction in range lo) has room either way at 3.0 V.
* Its 0.3 to 0.6 V above the summing nodes puts under 0.6 uA of common mode into
* each, which the CMFB takes.
XRRP OUT SP VSS rhigh w=1u l=706u b=0
XRRN REF SN VSS rhigh w=1u l=706u b=0

* REF divider, two halves of 313 kohm, 5 uA at 3.3 V
XRDH VDD REF VSS rhigh w=1u l=222.2u b=0
XRDL REF VSS VSS rhigh w=1u l=222.2u b=0

* op-amp, NMOS input for the followers' 2.1 to 2.4 V
XMT TAIL NB VSS VSS sg13_hv_nmos w=16u l=2u ng=4 $ 40 uA, 4 NB units
XM1 D1 INN TAIL VSS sg13_hv_nmos w=96u l=8u ng=12 $ 768 um2, offset lands on AOP - AON unscaled
XM2 X INP TAIL VSS sg13_hv_nmos w=96u l=8u ng=12

* mirror load
XM3 D1 D1 VDD VDD sg13_hv_pmos w=32u l=4u ng=4
XM4 X D1 VDD VDD sg13_hv_pmos w=32u l=4u ng=4

* output stage, 80 uA, driver at the mirror's current density
XM6 OUT X VDD VDD sg13_hv_pmos w=128u l=4u ng=16
XM7 OUT NB VSS VSS sg13_hv_nmos w=32u l=2u ng=8

* Miller compensation, 5 pF, zero nulling near 1/gm2
XRZ X CZ VSS rppd w=1u l=10u
XCC CZ OUT cap_cmim w=57.7u l=57.7u

* wire loads
XWSP SP VSS cparasitic c=30f $ return to the summing node
XWSN SN VSS cparasitic c=30f $ return to the summing node
XWAP AOP VSS cparasitic c=20f $ follower gate from the Kelvin top
XWAN AON VSS cparasitic c=20f $ follower gate from the Kelvin top
XWOUT OUT VSS cparasitic c=20f
XWREF REF VSS cparasitic c=20f
.ends servo
