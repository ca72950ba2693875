hold droop, pedestal and rail feedthrough of both channels
.param vstart=1.2 vend=1.2
.csparam vq={vddq}

* rail, moves 20 ns after the sampling edge
vsrc src 0 pwl(0 {vstart} 40n {vstart} 41n {vend})
rsrc src rail 5
vcallo cal_lo 0 1.12
vcalhi cal_hi 0 1.28
vdd vdd 0 {vdd}
vq vddq 0 {vddq}
vselr selr 0 {vdd}
vsell sell 0 0
vselh selh 0 0

* sample clocks fall at 20 ns with 100 ps edges
vsampa sampsrc_a 0 pwl(0 {vddq} 20n {vddq} 20.1n 0)
rsampa sampsrc_a samp_a 50
vsampb sampsrc_b 0 pwl(0 {vddq} 20n {vddq} 20.1n 0)
rsampb sampsrc_b samp_b 50

xlsr selr sel_rail sel_rail_b vdd vddq 0 bosc_levelup
xlsl sell sel_lo sel_lo_b vdd vddq 0 bosc_levelup
xlsh selh sel_hi sel_hi_b vdd vddq 0 bosc_levelup

* one mux per channel
xmuxa rail cal_lo cal_hi sel_rail sel_rail_b sel_lo sel_lo_b sel_hi sel_hi_b in_a vddq 0 bosc_mux
xmuxb rail cal_lo cal_hi sel_rail sel_rail_b sel_lo sel_lo_b sel_hi sel_hi_b in_b vddq 0 bosc_mux
xdut in_a in_b samp_a samp_b hold_a hold_b vctl_a vctl_b itrim_b osc_a osc_b vbp vddq 0 bosc_core
xfola hold_a vctl_a vbp vddq 0 bosc_follower
xfolb hold_b vctl_b vbp vddq 0 bosc_follower
xbias vbp vbn vddq 0 bosc_bias

xwrail rail 0 cparasitic c=30f
xwina in_a 0 cparasitic c=10f
xwinb in_b 0 cparasitic c=10f
xwvca vctl_a 0 cparasitic c=10f
xwvcb vctl_b 0 cparasitic c=10f

.control
set num_threads=1
save hold_a hold_b in_a
let droop = vector(7)
let pedestal = vector(7)
let pedestal_diff = vector(7)
let feed = vector(7)
let index = 0
let ends = vector(7)
compose ends values 1.08 1.20 1.32 0.98 1.10 1.22 1.08
foreach start 1.08 1.20 1.32 1.08 1.20 1.32 1.32
  let stop = ends[index]
  alterparam vstart = $start
  alterparam vend = $&stop
  reset
  tran 0.1n 1070n 0 0.5n
  meas tran held find v(hold_a) at=30n
  meas tran heldb find v(hold_b) at=30n
  meas tran level find v(in_a) at=19n
  meas tran settled find v(hold_a) at=60n
  meas tran final find v(hold_a) at=1060n
  meas tran infinal find v(in_a) at=60n
  let pedestal[index] = abs(held - level)*1000
  let pedestal_diff[index] = abs(held - heldb)*1000
  let droop[index] = abs(final - settled)*1000
  if abs(infinal - level) > 0.05
    let feed[index] = 100*abs(settled - held)/abs(infinal - level)
  end
  let index = index + 1
end
let droop_mv = vecmax(droop[0,5])
let droop_full = droop[6]
let droop_all = vecmax(droop)
let droop_fall = vecmax(droop[3,5])
let pedestal_mv = vecmax(pedestal)
let pedestal_diff_mv = vecmax(pedestal_diff)
let feedthrough_pct = vecmax(feed)
echo "droop_mv = $&droop_all"
echo "droop_still_mv = $&droop_mv"
echo "droop_rail_fall_mv = $&droop_fall"
echo "droop_rail_full_fall_mv = $&droop_full"
echo "pedestal_mv = $&pedestal_mv"
echo "pedestal_diff_mv = $&pedestal_diff_mv"
echo "feedthrough_pct = $&feedthrough_pct"
.endc
.end
