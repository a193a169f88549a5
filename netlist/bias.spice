* bias
.subckt bias VDD VSS NB PB

* beta multiplier, K = 4, 10 uA a branch at tt
XM1 NB NB VSS VSS sg13_hv_nmos w=4u l=2u ng=1
XM2 PB NB RS VSS sg13_hv_nmos w=16u l=2u ng=4
XM3 PB PB VDD VDD sg13_hv_pmos w=8u l=2u ng=1
XM4 NB PB VDD VDD sg13_hv_pmos w=8u l=2u ng=1

* 14 kohm of rppd sets the current, its +170 ppm/K holds gm flat
XR1 RS VSS VSS rppd w=2u l=108u

* start-up: ST sits high and XMS1 injects from PB into NB until NB turns XMS3 on.
* The pull-up is ten long PMOS in series to keep it under 1 uA at ff_cold 3.6 V.
XMS1 PB ST NB VSS sg13_hv_nmos w=1u l=1u ng=1
XMS3 ST NB VSS VSS sg13_hv_nmos w=4u l=2u ng=1
XMS2A P1 VSS VDD VDD sg13_hv_pmos w=0.4u l=10u ng=1
XMS2B P2 VSS P1 VDD sg13_hv_pmos w=0.4u l=10u ng=1
XMS2C P3 VSS P2 VDD sg13_hv_pmos w=0.4u l=10u ng=1
XMS2D P4 VSS P3 VDD sg13_hv_pmos w=0.4u l=10u ng=1
XMS2E P5 VSS P4 VDD sg13_hv_pmos w=0.4u l=10u ng=1
XMS2F P6 VSS P5 VDD sg13_hv_pmos w=0.4u l=10u ng=1
XMS2G P7 VSS P6 VDD sg13_hv_pmos w=0.4u l=10u ng=1
XMS2H P8 VSS P7 VDD sg13_hv_pmos w=0.4u l=10u ng=1
XMS2I P9 VSS P8 VDD sg13_hv_pmos w=0.4u l=10u ng=1
XMS2J ST VSS P9 VDD sg13_hv_pmos w=0.4u l=10u ng=1
.ends bias
