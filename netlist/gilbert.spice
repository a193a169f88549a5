* gilbert
.subckt gilbert VDD VSS XP XN YP YN OUTP OUTN PB

* tail
XMT TAIL PB VDD VDD sg13_hv_pmos w=80u l=2u ng=10 $ 100 uA, ten PB units

* carrier pair, in its own well on TAIL
XMY1 SA YP TAIL TAIL sg13_hv_pmos w=120u l=2u ng=12 $ 2Id/gm 0.26 V, carrier peak steers 72%
XMY2 SB YN TAIL TAIL sg13_hv_pmos w=120u l=2u ng=12 $ 2Id/gm 0.26 V, carrier peak steers 72%

* Quad, one well per pair on its common source. Each device is 1500 um2 for the
* pair-to-pair offset, and W/L = 60 sets the gain at 2Id/gm of about 0.2 V.
XMQ1 OUTP XP SA SA sg13_hv_pmos w=300u l=5u ng=30 $ ten-micron unit fingers
XMQ2 OUTN XN SA SA sg13_hv_pmos w=300u l=5u ng=30 $ ten-micron unit fingers
XMQ3 OUTN XP SB SB sg13_hv_pmos w=300u l=5u ng=30 $ ten-micron unit fingers
XMQ4 OUTP XN SB SB sg13_hv_pmos w=300u l=5u ng=30 $ ten-micron unit fingers

* loads
XRP OUTP VSS VSS rppd w=5u l=211u $ 11 kohm, 1055 um2
XRN OUTN VSS VSS rppd w=5u l=211u $ 11 kohm, 1055 um2
.ends gilbert
