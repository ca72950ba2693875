vco frequency against vctl
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../cells/bosc_vco.spice
.param vq=3.3 vc=2.0
vq vddq 0 {vq}
vc vctl 0 {vc}
xv vctl itrim osc vddq 0 bosc_vco
cl osc 0 10f
.ic v(xv.n1)=0
.options method=gear reltol=1e-4
.control
set num_threads=1
let k = 0
foreach v 1.9 2.0 2.1 2.2 2.3 2.4 2.5 2.6
  alterparam vc = $v
  reset
  tran 10p 60n uic
  meas tran t1 when v(osc)=1.65 rise=10
  meas tran t2 when v(osc)=1.65 rise=40
  meas tran iq avg i(vq) from=20n to=60n
  let f = 30/(t2-t1)/1e6
  let ia = -iq*1e6
  echo "vctl $v f_mhz = $&f iq_ua = $&ia"
end
.endc
.end
