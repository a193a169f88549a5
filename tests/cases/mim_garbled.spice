* test case: a MIM whose width is not a length
.subckt mims A B
XC1 A B cap_cmim w=7Ou l=70u
.ends mims
