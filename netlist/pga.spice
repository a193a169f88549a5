* pga
.subckt pga VDD VSS INP INN RANGE RNG1 RNG0 AOP AON NB PB
* fdamp INN takes SP, so DP falls as INP rises
XAMP VDD VSS SN SP DP DN NB PB CM CM RX fdamp
XNET VDD VSS INP INN SP SN DP DN AOP AON RANGE RNG1 RNG0 RX pganet
XSERVO VDD VSS AOP AON SP SN NB PB servo
.ends pga
