* lpf
.subckt lpf VDD VSS GP GN OUT REF NB PB
xamp VDD VSS SP SN OUT NB PB lpfamp
xnet VDD VSS GP GN SP SN OUT REF lpfnet
.ends lpf
