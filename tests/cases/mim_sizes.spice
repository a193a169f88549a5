* test case: two MIM devices, the larger over the 5625 um2 limit, in both orders
.subckt mims A B
XC1 A B cap_cmim w=80u l=71u $ 5680 um2
XC2 A B cap_cmim w=70u l=70u
* a comment that names cap_cmim w=100u l=100u is not a device
XC3 B A cap_cmim w=75u l=75u
.ends mims
