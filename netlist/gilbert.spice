* gilbert
.subckt gilbert VDD VSS XP XN YP YN OUTP OUTN PB

* tail
XMT TAIL PB VDD VDD sg13_hv_pmos w=80u l=2u ng=10 $ 100 uA, ten PB units

* carrier pair, in its own well on TAIL
XMY1 SA YP TAIL TAIL sg13_hv_pmos w=120u l=2u ng=12 $ 2Id/gm 0.26 V, carrier peak steers 72%
XMY2 SB YN TAIL TAIL sg13_hv_pmos w=120u l=2u ng=12 $ 2Id/gm 0.26 V, carrier peak steers 72%

* Quad, one well per pair on its common source. Each device is 6000 um2 because the
* pair-to-pair offset does not shrink with the gain when hot, and W/L = 60 sets the
* gain at 2Id/gm of about 0.2 V.
XMQ1 OUTP XP SA SA sg13_hv_pmos w=600u l=10u ng=60 $ ten-micron unit fingers
XMQ2 OUTN XN SA SA sg13_hv_pmos w=600u l=10u ng=60 $ ten-micron unit fingers
XMQ3 OUTN XP SB SB sg13_hv_pmos w=600u l=10u ng=60 $ ten-micron unit fingers
XMQ4 OUTP XN SB SB sg13_hv_pmos w=600u l=10u ng=60 $ ten-micron unit fingers

* loads
XRP OUTP VSS VSS rppd w=10u l=422u $ 11 kohm, 4220 um2 for matching
XRN OUTN VSS VSS rppd w=10u l=422u $ 11 kohm, 4220 um2 for matching
.ends gilbert
