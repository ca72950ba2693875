hold settling after the sampling edge on the extracted core, against the follower
.include corner.sp
.include bosc_mux.spice
.include bosc_levelup.spice
.include bosc_follower.spice
.include bosc_bias.spice
.include bosc_core.spice
.option method=gear reltol=1e-4
.param rail_start=1.08 rail_stop=1.08

* follower of the same gate area at half the length, on channel B
.subckt follower_short in out vbp vddq vss
xsf vss in out out sg13_hv_pmos w=16u l=1u ng=4
xcs out vbp vddq vddq sg13_hv_pmos w=4.3u l=4u ng=1
.ends

* both channels on the rail, which falls 5 ns after the sampling edge
vsrc src 0 pwl(0 {rail_start} 10n {rail_start} 11n {rail_stop})
rsrc src rail 5
vcallo callo 0 1.12
rcallo callo cal_lo 5
vcalhi cal_hi 0 1.28
vdd vdd 0 {vdd}
vq vddq 0 {vddq}
vsel sel 0 {vdd}
vsampa sampsrc_a 0 pwl(0 {vddq} 5n {vddq} 5.1n 0)
rsampa sampsrc_a samp_a 50
vsampb sampsrc_b 0 pwl(0 {vddq} 5n {vddq} 5.1n 0)
rsampb sampsrc_b samp_b 50

* rings held stopped, which moves the hold settling by less than 0.01 mV and runs three times faster
vrun runsrc 0 0
rrun runsrc run 50

xls sel sel_on sel_off vdd vddq 0 bosc_levelup
xmuxa rail cal_lo cal_hi sel_on sel_off sel_off sel_on sel_off sel_on in_a vddq 0 bosc_mux
xmuxb rail cal_lo cal_hi sel_on sel_off sel_off sel_on sel_off sel_on in_b vddq 0 bosc_mux
xcore in_a in_b samp_a samp_b hold_a hold_b vctl_a vctl_b itrim_b osc_a osc_b run vbp vddq 0 bosc_core
xbias vbp vbn vddq 0 bosc_bias

* follower gate currents out of hold
vgate_a hold_a gate_a 0
vgate_b hold_b gate_b 0
xfola gate_a vctl_a vbp vddq 0 bosc_follower
xfolb gate_b vctl_b vbp vddq 0 follower_short

xwrail rail 0 cparasitic c=30f
xwina in_a 0 cparasitic c=10f
xwinb in_b 0 cparasitic c=10f
xwvca vctl_a 0 cparasitic c=10f
xwvcb vctl_b 0 cparasitic c=10f

.control
set num_threads=1
save hold_a hold_b in_a vctl_a vctl_b i(vgate_a) i(vgate_b)
compose starts values 1.08 1.32 1.32
compose stops values 1.08 1.32 1.08
let trial = 0
while trial < 3
  let start = starts[trial]
  let stop = stops[trial]
  alterparam rail_start = $&start
  alterparam rail_stop = $&stop
  reset
  tran 50p 1015n 0 50p

  meas tran level find v(in_a) at=4.9n
  meas tran held_a find v(hold_a) at=9.9n
  meas tran held_b find v(hold_b) at=9.9n
  meas tran begin_a find v(hold_a) at=15n
  meas tran begin_b find v(hold_b) at=15n
  meas tran late_a find v(hold_a) at=30n
  meas tran late_b find v(hold_b) at=30n
  meas tran end_a find v(hold_a) at=1015n
  meas tran end_b find v(hold_b) at=1015n
  meas tran follow_a find v(vctl_a) at=15n
  meas tran follow_b find v(vctl_b) at=15n
  meas tran settled_a find v(vctl_a) at=1015n
  meas tran settled_b find v(vctl_b) at=1015n
  meas tran gate_a find i(vgate_a) at=15n
  meas tran gate_b find i(vgate_b) at=15n

  let pedestal_a = 1000*(held_a - level)
  let pedestal_b = 1000*(held_b - level)
  let droop_a = 1000*(end_a - begin_a)
  let droop_b = 1000*(end_b - begin_b)
  let late_droop_a = 1000*(end_a - late_a)
  let late_droop_b = 1000*(end_b - late_b)
  let vctl_a_mv = 1000*(settled_a - follow_a)
  let vctl_b_mv = 1000*(settled_b - follow_b)
  let current_a = 1e9*gate_a
  let current_b = 1e9*gate_b
  echo "$&start to $&stop pedestal_mv $&pedestal_a $&pedestal_b droop_mv $&droop_a $&droop_b from_30ns_mv $&late_droop_a $&late_droop_b vctl_mv $&vctl_a_mv $&vctl_b_mv vctl_v $&settled_a $&settled_b gate_current_na $&current_a $&current_b"
  let trial = trial + 1
end
.endc
.end
