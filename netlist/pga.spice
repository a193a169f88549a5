* pga
.subckt pga VDD VSS INP INN RANGE AOP AON NB PB
* fdamp INN takes SP, so DP falls as INP rises
XAMP VDD VSS SN SP DP DN NB PB CM CM fdamp
XNET VDD VSS INP INN SP SN DP DN AOP AON RANGE pganet
.ends pga
