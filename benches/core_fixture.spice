* core_fixture: the core alone, driven as the channel drives it

vdd vdd 0 {vdd}

* The core alone: its NB and PB mirror gates are held by diodes of the bias
* block's sizes carrying that block's 10 uA, so the core's bench needs no
* undrawn cell.
inb vdd nb 10u
xnb nb nb 0 0 sg13_hv_nmos w=4u l=2u ng=1
ipb pb 0 10u
xpb pb pb vdd vdd sg13_hv_pmos w=8u l=2u ng=1

* The X input is the bridge signal as the PGA delivers it, a sine in phase with the
* carrier whose amplitude is stepped. A DC level at X would average to zero against it.
vap aps 0 dc 1.2 sin(1.2 {frac*fs/2} {fc})
van ans 0 dc 1.2 sin(1.2 {-frac*fs/2} {fc})
rap aps aop 1k
ran ans aon 1k

* carrier, 1.0 V peak differential through 1 kohm a pin
vcp cps 0 dc 1.2 sin(1.2 0.5 {fc})
vcn cns 0 dc 1.2 sin(1.2 -0.5 {fc})
rcp cps carp 1k
rcn cns carn 1k

xdut vdd 0 aop aon carp carn gp gn nb pb core

* filter input resistors to the virtual ground
vvg vg 0 0.6
xrgp gp vg 0 rhigh w=4u l=690u b=0
xrgn gn vg 0 rhigh w=4u l=690u b=0
