* kindemod
.subckt kindemod VDD VSS INP INN CARP CARN RANGE RNG1 RNG0 PH4 PH3 PH2 PH1 PH0 OUT REF
xbias VDD VSS NB PB bias
xpga VDD VSS INP INN RANGE RNG1 RNG0 AOP AON NB PB pga
xtrim VDD VSS CARP CARN CARPT CARNT PH4 PH3 PH2 PH1 PH0 phtrim

* crossed into the core: the PGA inverts, so +FS reads positive
xcore VDD VSS AON AOP CARPT CARNT GP GN NB PB core
xlpf VDD VSS GP GN OUT REF NB PB lpf

* NB and PB from the drawn bias to every block, about 1.5 mm of Metal2 each
xwnb NB VSS cparasitic c=150f
xwpb PB VSS cparasitic c=150f

* PGA to core and core to filter, about 300 um of Metal2 each
xwap AOP VSS cparasitic c=40f
xwan AON VSS cparasitic c=40f
xwgp GP VSS cparasitic c=40f
xwgn GN VSS cparasitic c=40f
.ends kindemod
