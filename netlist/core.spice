* core
.subckt core VDD VSS AOP AON CARP CARN GP GN NB PB
xattx VDD VSS AOP AON XAP XAN attenx
xatty VDD VSS CARP CARN YAP YAN atteny
xlsx VDD VSS XAP XAN XP XN NB lshiftx
xlsy VDD VSS YAP YAN YP YN NB lshifty
xmul VDD VSS XP XN YP YN GP GN PB gilbert

* level shifters to the cell, about 200 um of Metal2 each
xwxp XP VSS cparasitic c=30f
xwxn XN VSS cparasitic c=30f
xwyp YP VSS cparasitic c=30f
xwyn YN VSS cparasitic c=30f

* quad drains across the load array, about 150 um
xwgp GP VSS cparasitic c=20f
xwgn GN VSS cparasitic c=20f
.ends core
