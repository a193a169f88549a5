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

* Overdrives are taken as 2 Id/gm, the square-law value that sets the steering.
* Figures go to the const plot, so they outlast each reset.
setplot const
let states = vector(18)
let split = states * 0
let tail_margin = states * 0
let tail_vsd = states * 0
let quad_margin = states * 0
let source_vsd = states * 0
let vy = states * 0
let ytriode = states * 0
let quad = vector(4)
let triode = vector(2)
let k = 0
let itail_ua = 0
let vov_tail = 0
let vov_quad = 0
let xcm_q = 0
let ycm_q = 0
let idd_ma = 0
let out_bal = 0

* balance
op
let itail_ua = 1e6 * (@n.xdut.xmul.xmy1.nsg13_hv_pmos[ids] + @n.xdut.xmul.xmy2.nsg13_hv_pmos[ids])
let vov_tail = 2 * @n.xdut.xmul.xmy1.nsg13_hv_pmos[ids] / @n.xdut.xmul.xmy1.nsg13_hv_pmos[gm]
let vov_quad = 2 * @n.xdut.xmul.xmq1.nsg13_hv_pmos[ids] / @n.xdut.xmul.xmq1.nsg13_hv_pmos[gm]
let xcm_q = (v(xdut.xp) + v(xdut.xn)) / 2
let ycm_q = (v(xdut.yp) + v(xdut.yn)) / 2
let idd_ma = 1e3 * i(vcore)
let out_bal = v(gp) - v(gn)

* carrier peaks of either sign over both common-mode ranges
foreach xc 1.1 1.2 1.3
  foreach cm 0.9 1.2 1.4
    foreach pk 1.0 -1.0
      alterparam xcm = $xc
      alterparam ycm = $cm
      alterparam ypk = $pk
      reset
      op

      * the conducting tail device
      let i1 = @n.xdut.xmul.xmy1.nsg13_hv_pmos[ids]
      let i2 = @n.xdut.xmul.xmy2.nsg13_hv_pmos[ids]
      if i1 > i2
        let split[k] = i1 / (i1 + i2)
        let tail_vsd[k] = v(xdut.xmul.tail) - v(xdut.xmul.sa)
        let tail_margin[k] = tail_vsd[k] - @n.xdut.xmul.xmy1.nsg13_hv_pmos[vdss]
      else
        let split[k] = i2 / (i1 + i2)
        let tail_vsd[k] = v(xdut.xmul.tail) - v(xdut.xmul.sb)
        let tail_margin[k] = tail_vsd[k] - @n.xdut.xmul.xmy2.nsg13_hv_pmos[vdss]
      end

      let quad[0] = v(xdut.xmul.sa) - v(gp) - @n.xdut.xmul.xmq1.nsg13_hv_pmos[vdss]
      let quad[1] = v(xdut.xmul.sa) - v(gn) - @n.xdut.xmul.xmq2.nsg13_hv_pmos[vdss]
      let quad[2] = v(xdut.xmul.sb) - v(gn) - @n.xdut.xmul.xmq3.nsg13_hv_pmos[vdss]
      let quad[3] = v(xdut.xmul.sb) - v(gp) - @n.xdut.xmul.xmq4.nsg13_hv_pmos[vdss]
      let quad_margin[k] = vecmin(quad)

      let source_vsd[k] = v(vdd) - v(xdut.xmul.tail)
      let vy[k] = abs(v(xdut.yp) - v(xdut.yn))
      let triode[0] = @n.xdut.xatty.xmtp.nsg13_hv_pmos[vgs] - @n.xdut.xatty.xmtp.nsg13_hv_pmos[vth]
      let triode[1] = @n.xdut.xatty.xmtn.nsg13_hv_pmos[vgs] - @n.xdut.xatty.xmtn.nsg13_hv_pmos[vth]
      let ytriode[k] = vecmin(triode)
      let k = k + 1
    end
  end
end

let tail_split_peak = vecmax(split)
let tail_sat_margin = vecmin(tail_margin)
let tail_vsd_peak = vecmin(tail_vsd)
let tail_vsd_over_vovt = tail_vsd_peak / vov_tail
let vy_peak = vecmax(vy)
let vy_over_2vovt = vy_peak / (2 * vov_tail)
let quad_sat_margin = vecmin(quad_margin)
let ytriode_vov_min = vecmin(ytriode)
let tail_source_vsd = vecmin(source_vsd)

echo "tail_split_peak = $&tail_split_peak"
echo "tail_sat_margin_v = $&tail_sat_margin"
echo "vov_tail_v = $&vov_tail"
echo "vov_quad_v = $&vov_quad"
echo "ycm_v = $&ycm_q"
echo "xcm_v = $&xcm_q"
echo "quad_sat_margin_v = $&quad_sat_margin"
echo "tail_vsd_peak_v = $&tail_vsd_peak"
echo "tail_vsd_over_vovt = $&tail_vsd_over_vovt"
echo "vy_peak_v = $&vy_peak"
echo "vy_over_2vovt = $&vy_over_2vovt"
echo "ytriode_vov_min_v = $&ytriode_vov_min"
echo "tail_source_vsd_v = $&tail_source_vsd"
echo "itail_ua = $&itail_ua"
echo "idd_core_ma = $&idd_ma"
echo "out_balance_v = $&out_bal"
.endc
.end
