* lpfamp
.subckt lpfamp VDD VSS INP INN OUT NB PB

* tail, 120 uA from PB (NB is not used here)
* The pair's thermal noise reaches the input at full noise gain while the
* carrier-band signal is filtered, so the pair runs at 60 uA in weak inversion.
XMT TAIL PB VDD VDD sg13_hv_pmos w=96u l=2u ng=12

* input pair, 4000 um2 each for offset, W/L 1000 for gm
* The wells go to VDD, not to the tail. The body effect lifts the tail by about 0.2 V,
* so the pair stays saturated above the mirror at 0.6 V of common mode when hot.
XM1 D1 INN TAIL VDD sg13_hv_pmos w=2000u l=2u ng=100
XM2 X INP TAIL VDD sg13_hv_pmos w=2000u l=2u ng=100

* mirror load, two 60u/10u in series a side
* long and at a large overdrive, so their gm and noise stay small beside the pair's
XM3A D1 D1 S3 VSS sg13_hv_nmos w=60u l=10u ng=6
XM3B S3 D1 VSS VSS sg13_hv_nmos w=60u l=10u ng=6
XM4A X D1 S4 VSS sg13_hv_nmos w=60u l=10u ng=6
XM4B S4 D1 VSS VSS sg13_hv_nmos w=60u l=10u ng=6

* output stage, 240 uA source for gm2 against 60 pF of filter capacitors
XM6 OUT X VSS VSS sg13_hv_nmos w=24u l=1u ng=3
XM7 OUT PB VDD VDD sg13_hv_pmos w=192u l=2u ng=24

* Miller compensation, 25 pF, with the nulling resistor near 1/gm2
* The capacitor is four units because the kit allows at most 5625 um2 a MIM.
XRZ X CZ VSS rppd w=2u l=30u
XCC1 CZ OUT cap_cmim w=57.9u l=71.8u
XCC2 CZ OUT cap_cmim w=57.9u l=71.8u
XCC3 CZ OUT cap_cmim w=57.9u l=71.8u
XCC4 CZ OUT cap_cmim w=57.9u l=71.8u
.ends lpfamp
