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
xrgp gp vg 0 rhigh w=1u l=147u b=0
xrgn gn vg 0 rhigh w=1u l=147u b=0

.control
set strict_errorhandling
optran 1 1 1 0 0 0
set wr_vecnames
set wr_singlescale

* balance; overdrives are taken as 2 Id/gm, the square-law value that sets the steering
op
let itail_ua = 1e6 * (@n.xdut.xmul.xmy1.nsg13_hv_pmos[ids] + @n.xdut.xmul.xmy2.nsg13_hv_pmos[ids])
let vov_tail = 2 * @n.xdut.xmul.xmy1.nsg13_hv_pmos[ids] / @n.xdut.xmul.xmy1.nsg13_hv_pmos[gm]
let vov_quad = 2 * @n.xdut.xmul.xmq1.nsg13_hv_pmos[ids] / @n.xdut.xmul.xmq1.nsg13_hv_pmos[gm]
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
      let tail_i1 = @n.xdut.xmul.xmy1.nsg13_hv_pmos[ids]
      let tail_i2 = @n.xdut.xmul.xmy2.nsg13_hv_pmos[ids]
      let tail_vsd1 = v(xdut.xmul.tail) - v(xdut.xmul.sa)
      let tail_vsd2 = v(xdut.xmul.tail) - v(xdut.xmul.sb)
      let tail_vdss1 = @n.xdut.xmul.xmy1.nsg13_hv_pmos[vdss]
      let tail_vdss2 = @n.xdut.xmul.xmy2.nsg13_hv_pmos[vdss]
      let quad1 = v(xdut.xmul.sa) - v(gp) - @n.xdut.xmul.xmq1.nsg13_hv_pmos[vdss]
      let quad2 = v(xdut.xmul.sa) - v(gn) - @n.xdut.xmul.xmq2.nsg13_hv_pmos[vdss]
      let quad3 = v(xdut.xmul.sb) - v(gn) - @n.xdut.xmul.xmq3.nsg13_hv_pmos[vdss]
      let quad4 = v(xdut.xmul.sb) - v(gp) - @n.xdut.xmul.xmq4.nsg13_hv_pmos[vdss]
      let source_vsd = v(vdd) - v(xdut.xmul.tail)
      let carrier = abs(v(xdut.yp) - v(xdut.yn))
      let triode1 = @n.xdut.xatty.xmtp.nsg13_hv_pmos[vgs] - @n.xdut.xatty.xmtp.nsg13_hv_pmos[vth]
      let triode2 = @n.xdut.xatty.xmtn.nsg13_hv_pmos[vgs] - @n.xdut.xatty.xmtn.nsg13_hv_pmos[vth]
      wrdata coreop_peaks tail_i1 tail_i2 tail_vsd1 tail_vsd2 tail_vdss1 tail_vdss2 quad1 quad2 quad3 quad4 source_vsd carrier triode1 triode2
      unset wr_vecnames
    end
  end
end
.endc
.end
