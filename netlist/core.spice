* core
.subckt core VDD VSS AOP AON CARP CARN GP GN NB PB
xattx VDD VSS AOP AON XAP XAN attenx
xatty VDD VSS CARP CARN YAP YAN atteny
xlsx VDD VSS XAP XAN XP XN NB lshiftx
xlsy VDD VSS YAP YAN YP YN NB lshifty
xmul VDD VSS XP XN YP YN GP GN PB gilbert
.ends core
