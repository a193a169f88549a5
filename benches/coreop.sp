* coreop: core operating point at balance and at the carrier peaks
.param xcm=1.2 ycm=1.2 ypk=0

vdd vdd 0 {vdd}
vcore vdd vddc 0

xbias vdd 0 nb pb bias

* PGA output and carrier, the carrier held at DC
vap aps 0 {xcm}
van ans 0 {xcm}
rap aps aop 1k
ran ans aon 1k
vcp cps 0 {ycm + ypk/2}
vcn cns 0 {ycm - ypk/2}
rcp cps carp 1k
rcn cns carn 1k

xdut vddc 0 aop aon carp carn gp gn nb pb core

* filter input resistors to the virtual ground
vvg vg 0 0.6
xrgp gp vg 0 rhigh w=4u l=690u b=0
xrgn gn vg 0 rhigh w=4u l=690u b=0

* Replicas of the tail pair, the quad and the Y triode devices, held at their
* originals' terminal voltages, because the extracted core splits and renumbers
* its devices. A replica has its original's size, so it carries the same
* current, gm and Vdsat.
vy1d y1d 0 0
vy1g y1g 0 0
vy1s y1s 0 0
xy1 y1d y1g y1s y1s sg13_hv_pmos w=120u l=2u ng=12
vy2d y2d 0 0
vy2g y2g 0 0
vy2s y2s 0 0
xy2 y2d y2g y2s y2s sg13_hv_pmos w=120u l=2u ng=12
vq1d q1d 0 0
vq1g q1g 0 0
vq1s q1s 0 0
xq1 q1d q1g q1s q1s sg13_hv_pmos w=600u l=10u ng=60
vq2d q2d 0 0
vq2g q2g 0 0
vq2s q2s 0 0
xq2 q2d q2g q2s q2s sg13_hv_pmos w=600u l=10u ng=60
vq3d q3d 0 0
vq3g q3g 0 0
vq3s q3s 0 0
xq3 q3d q3g q3s q3s sg13_hv_pmos w=600u l=10u ng=60
vq4d q4d 0 0
vq4g q4g 0 0
vq4s q4s 0 0
xq4 q4d q4g q4s q4s sg13_hv_pmos w=600u l=10u ng=60
vt1d t1d 0 0
vt1g t1g 0 0
vt1s t1s 0 0
xt1 t1d t1g t1s t1s sg13_hv_pmos w=8.9u l=6u ng=1
vt2d t2d 0 0
vt2g t2g 0 0
vt2s t2s 0 0
xt2 t2d t2g t2s t2s sg13_hv_pmos w=8.9u l=6u ng=1

.control
set strict_errorhandling
optran 1 1 1 0 0 0
set wr_vecnames
set wr_singlescale

* balance; overdrives are taken as 2 Id/gm, the square-law value that sets the steering
op
let hold = v(xdut.xmul.sa)
alter vy1d dc = $&hold
let hold = v(xdut.yp)
alter vy1g dc = $&hold
let hold = v(xdut.xmul.tail)
alter vy1s dc = $&hold
let hold = v(xdut.xmul.sb)
alter vy2d dc = $&hold
let hold = v(xdut.yn)
alter vy2g dc = $&hold
let hold = v(xdut.xmul.tail)
alter vy2s dc = $&hold
let hold = v(gp)
alter vq1d dc = $&hold
let hold = v(xdut.xp)
alter vq1g dc = $&hold
let hold = v(xdut.xmul.sa)
alter vq1s dc = $&hold
let hold = v(gn)
alter vq2d dc = $&hold
let hold = v(xdut.xn)
alter vq2g dc = $&hold
let hold = v(xdut.xmul.sa)
alter vq2s dc = $&hold
let hold = v(gn)
alter vq3d dc = $&hold
let hold = v(xdut.xp)
alter vq3g dc = $&hold
let hold = v(xdut.xmul.sb)
alter vq3s dc = $&hold
let hold = v(gp)
alter vq4d dc = $&hold
let hold = v(xdut.xn)
alter vq4g dc = $&hold
let hold = v(xdut.xmul.sb)
alter vq4s dc = $&hold
let hold = v(xdut.yap)
alter vt1d dc = $&hold
let hold = v(carp)
alter vt1g dc = $&hold
let hold = v(vddc)
alter vt1s dc = $&hold
let hold = v(xdut.yan)
alter vt2d dc = $&hold
let hold = v(carn)
alter vt2g dc = $&hold
let hold = v(vddc)
alter vt2s dc = $&hold
op
let itail_ua = 1e6 * (@n.xy1.nsg13_hv_pmos[ids] + @n.xy2.nsg13_hv_pmos[ids])
let vov_tail = 2 * @n.xy1.nsg13_hv_pmos[ids] / @n.xy1.nsg13_hv_pmos[gm]
let vov_quad = 2 * @n.xq1.nsg13_hv_pmos[ids] / @n.xq1.nsg13_hv_pmos[gm]
let xcm = (v(xdut.xp) + v(xdut.xn)) / 2
let ycm = (v(xdut.yp) + v(xdut.yn)) / 2
let idd_ma = 1e3 * i(vcore)
let out_balance = v(gp) - v(gn)
wrdata coreop_balance itail_ua vov_tail vov_quad xcm ycm idd_ma out_balance

* carrier peaks of either sign over both common-mode ranges, one row each;
* the post script picks the conducting tail device and the worst cases
set appendwrite
foreach xc 1.1 1.2 1.3
  foreach cm 0.9 1.2 1.4
    foreach pk 1.0 -1.0
      alterparam xcm = $xc
      alterparam ycm = $cm
      alterparam ypk = $pk
      reset
      op
      let hold = v(xdut.xmul.sa)
      alter vy1d dc = $&hold
      let hold = v(xdut.yp)
      alter vy1g dc = $&hold
      let hold = v(xdut.xmul.tail)
      alter vy1s dc = $&hold
      let hold = v(xdut.xmul.sb)
      alter vy2d dc = $&hold
      let hold = v(xdut.yn)
      alter vy2g dc = $&hold
      let hold = v(xdut.xmul.tail)
      alter vy2s dc = $&hold
      let hold = v(gp)
      alter vq1d dc = $&hold
      let hold = v(xdut.xp)
      alter vq1g dc = $&hold
      let hold = v(xdut.xmul.sa)
      alter vq1s dc = $&hold
      let hold = v(gn)
      alter vq2d dc = $&hold
      let hold = v(xdut.xn)
      alter vq2g dc = $&hold
      let hold = v(xdut.xmul.sa)
      alter vq2s dc = $&hold
      let hold = v(gn)
      alter vq3d dc = $&hold
      let hold = v(xdut.xp)
      alter vq3g dc = $&hold
      let hold = v(xdut.xmul.sb)
      alter vq3s dc = $&hold
      let hold = v(gp)
      alter vq4d dc = $&hold
      let hold = v(xdut.xn)
      alter vq4g dc = $&hold
      let hold = v(xdut.xmul.sb)
      alter vq4s dc = $&hold
      let hold = v(xdut.yap)
      alter vt1d dc = $&hold
      let hold = v(carp)
      alter vt1g dc = $&hold
      let hold = v(vddc)
      alter vt1s dc = $&hold
      let hold = v(xdut.yan)
      alter vt2d dc = $&hold
      let hold = v(carn)
      alter vt2g dc = $&hold
      let hold = v(vddc)
      alter vt2s dc = $&hold
      op
      let tail_i1 = @n.xy1.nsg13_hv_pmos[ids]
      let tail_i2 = @n.xy2.nsg13_hv_pmos[ids]
      let tail_vsd1 = v(xdut.xmul.tail) - v(xdut.xmul.sa)
      let tail_vsd2 = v(xdut.xmul.tail) - v(xdut.xmul.sb)
      let tail_vdss1 = @n.xy1.nsg13_hv_pmos[vdss]
      let tail_vdss2 = @n.xy2.nsg13_hv_pmos[vdss]
      let quad1 = v(xdut.xmul.sa) - v(gp) - @n.xq1.nsg13_hv_pmos[vdss]
      let quad2 = v(xdut.xmul.sa) - v(gn) - @n.xq2.nsg13_hv_pmos[vdss]
      let quad3 = v(xdut.xmul.sb) - v(gn) - @n.xq3.nsg13_hv_pmos[vdss]
      let quad4 = v(xdut.xmul.sb) - v(gp) - @n.xq4.nsg13_hv_pmos[vdss]
      let source_vsd = v(vdd) - v(xdut.xmul.tail)
      let carrier = abs(v(xdut.yp) - v(xdut.yn))
      let triode1 = @n.xt1.nsg13_hv_pmos[vgs] - @n.xt1.nsg13_hv_pmos[vth]
      let triode2 = @n.xt2.nsg13_hv_pmos[vgs] - @n.xt2.nsg13_hv_pmos[vth]
      wrdata coreop_peaks tail_i1 tail_i2 tail_vsd1 tail_vsd2 tail_vdss1 tail_vdss2 quad1 quad2 quad3 quad4 source_vsd carrier triode1 triode2
      unset wr_vecnames
    end
  end
end
.endc
.end
