* test case written in the form of a netlist that Magic extracts (not extracted)
.subckt cell D G S B G2
X0 D G S B sg13_hv_pmos ad=1p pd=2u as=3p ps=4u w=10u l=2u pre_layout=0
X1 S G D B sg13_hv_pmos ad=5p pd=6u as=9p ps=12u w=10u l=2u pre_layout=0
X2 D G2 S B sg13_hv_pmos ad=1p pd=2u as=1p ps=2u w=5u l=2u pre_layout=0
X3 D G S B sg13_hv_pmos ad=1p pd=1u as=1p ps=1u w=10u l=3u pre_layout=0
X4 D G S B rppd l=52.75u w=10u
Cw0 D S 1e-15
.ends cell
