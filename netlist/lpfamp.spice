* lpfamp
.subckt lpfamp VDD VSS INP INN OUT NB PB

* tail, 30 uA from PB (NB is not used here)
XMT TAIL PB VDD VDD sg13_hv_pmos w=24u l=2u ng=3

* input pair, 4000 um2 each for offset
* The wells go to VDD, not to the tail. The body effect lifts the tail by about 0.2 V,
* so the pair stays saturated above the 1.2 V mirror at 0.6 V of common mode when hot.
XM1 D1 INN TAIL VDD sg13_hv_pmos w=400u l=10u ng=40
XM2 X INP TAIL VDD sg13_hv_pmos w=400u l=10u ng=40

* mirror load, two 20u/10u in series a side
* low W/L keeps the loads' gm and their share of the offset small
XM3A D1 D1 S3 VSS sg13_hv_nmos w=20u l=10u ng=2
XM3B S3 D1 VSS VSS sg13_hv_nmos w=20u l=10u ng=2
XM4A X D1 S4 VSS sg13_hv_nmos w=20u l=10u ng=2
XM4B S4 D1 VSS VSS sg13_hv_nmos w=20u l=10u ng=2

* output stage, 120 uA source for 60 uA into the load at ss_cold
* XM6 is narrow so that X sits near D1, which keeps the systematic offset under 0.3 mV
XM6 OUT X VSS VSS sg13_hv_nmos w=16u l=1u ng=2
XM7 OUT PB VDD VDD sg13_hv_pmos w=96u l=2u ng=12

* Miller compensation, 7.0 pF and 4692 um2, scaled with the pair
* 13 kohm puts the zero in the left half plane, near the output pole
XRZ X CZ VSS rppd w=2u l=100u
XCC CZ OUT cap_cmim w=68.5u l=68.5u
.ends lpfamp
