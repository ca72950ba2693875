ring stop, start from run and settling of the starved supply
.include corner.sp
.include bosc_bias.spice
.include bosc_follower.spice
.include bosc_vco.spice
.include bosc_downshift.spice

vq vddq 0 {vddq}
vd vdd 0 {vdd}
xbias vbp vbn vddq 0 bosc_bias

.param level=1.08
vhold hold 0 {level}
xf hold vctl vbp vddq 0 bosc_follower
xv vctl itrim osc run vbp vddq 0 bosc_vco
xwosc osc 0 cparasitic c=10f
xw1 xv.n1 0 cparasitic c=2f
xw2 xv.n2 0 cparasitic c=2f
xw3 xv.n3 0 cparasitic c=2f
xw4 xv.n4 0 cparasitic c=2f
xw5 xv.n5 0 cparasitic c=2f
xds osc vco vdd 0 bosc_downshift

* run rises at 20 ns
vrun runsrc 0 pwl(0 0 20n 0 20.1n {vddq})
rrun runsrc run 50

.options method=gear reltol=1e-4
.csparam vd={vdd}

.control
set num_threads=1
save vco xv.vp xv.vpb xv.n5 vq#branch

foreach hold 1.08 1.32
  alterparam level = $hold
  reset

  * stopped state from the operating point, run low
  op
  let vp_stopped = v(xv.vp)
  let iq_stopped_ua = -i(vq) * 1e6
  let vpb_stopped = v(xv.vpb)
  echo "stopped hold $hold vp $&vp_stopped vpb $&vpb_stopped n1 $&v(xv.n1) n2 $&v(xv.n2) n3 $&v(xv.n3) n4 $&v(xv.n4) n5 $&v(xv.n5) iq_ua $&iq_stopped_ua"
  destroy $curplot

  tran 10p 220n

  * running supplies and ring period over the last 50 ns
  meas tran vp_run avg v(xv.vp) from=170n to=220n
  meas tran vpb_run avg v(xv.vpb) from=170n to=220n
  let ring_half = vp_run / 2
  meas tran first_edge when v(vco)=$&vd/2 cross=1 td=20n
  let startup_ns = (first_edge - 20n) * 1e9
  meas tran late_start when v(xv.n5)=$&ring_half rise=1 td=170n
  meas tran late_end when v(xv.n5)=$&ring_half rise=11 td=170n
  let period = (late_end - late_start) / 10

  * The ring has settled from the first rising edge of n5 after which every period stays
  * within 0.5 % of the final one. The buffer supply vpb settles more slowly, which moves
  * only the delay to vco and not its period.
  let settled_ns = 0
  let edge = 1
  let previous = 0
  while edge < 60
    meas tran this when v(xv.n5)=$&ring_half rise=$&edge td=20n
    if this > 170n
      break
    end
    if previous > 0
      if abs((this - previous) / period - 1) > 0.005
        let settled_ns = (this - 20n) * 1e9
      end
    end
    let previous = this
    let edge = edge + 1
  end
  let f_mhz = 1e-6 / period
  meas tran vpb_late find v(xv.vpb) at=70n
  echo "running hold $hold vp $&vp_run vpb $&vpb_run vpb_at_70ns $&vpb_late f_mhz $&f_mhz startup_ns $&startup_ns settled_ns $&settled_ns"
  destroy $curplot
end
.endc
.end
