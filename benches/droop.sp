hold droop, pedestal and rail feedthrough of both channels
.param rail_start=1.32 rail_stop=1.08 level_b=1.32

* channel A on the rail, which falls 5 ns after the sampling edge
vsrc src 0 pwl(0 {rail_start} 10n {rail_start} 11n {rail_stop})
rsrc src rail 5

* channel B on cal_lo, held still at the same level
vcallo callo 0 {level_b}
rcallo callo cal_lo 5
vcalhi cal_hi 0 1.28
vdd vdd 0 {vdd}
vq vddq 0 {vddq}
vsel sel 0 {vdd}

* sample clocks fall at 5 ns with 100 ps edges
vsampa sampsrc_a 0 pwl(0 {vddq} 5n {vddq} 5.1n 0)
rsampa sampsrc_a samp_a 50
vsampb sampsrc_b 0 pwl(0 {vddq} 5n {vddq} 5.1n 0)
rsampb sampsrc_b samp_b 50

* rings start at 1 ns
vrun runsrc 0 pwl(0 0 1n 0 1.1n {vddq})
rrun runsrc run 50

* one level shifter gives both the on and the off select levels
xls sel sel_on sel_off vdd vddq 0 bosc_levelup

xmuxa rail cal_lo cal_hi sel_on sel_off sel_off sel_on sel_off sel_on in_a vddq 0 bosc_mux
xmuxb rail cal_lo cal_hi sel_off sel_on sel_on sel_off sel_off sel_on in_b vddq 0 bosc_mux
xdut in_a in_b samp_a samp_b hold_a hold_b vctl_a vctl_b itrim_b osc_a osc_b run vbp vddq 0 bosc_core
xfola hold_a vctl_a vbp vddq 0 bosc_follower
xfolb hold_b vctl_b vbp vddq 0 bosc_follower
xbias vbp vbn vddq 0 bosc_bias

xwrail rail 0 cparasitic c=30f
xwcal cal_lo 0 cparasitic c=30f
xwina in_a 0 cparasitic c=10f
xwinb in_b 0 cparasitic c=10f
xwvca vctl_a 0 cparasitic c=10f
xwvcb vctl_b 0 cparasitic c=10f

* Starting from zero, ngspice's gmin and source stepping do not reach the operating point with
* the rings stopped at slow_cold, and the transient fallback that follows leaves it unproven.
* 100 Tohm from every node to ground lets gmin stepping finish. It draws 0.013 pA from hold at
* 1.32 V, 0.1 uV over a hold.
.options rshunt=1e14

.control
set num_threads=1
save hold_a hold_b in_a in_b

* runs: full-range fall, 100 mV fall, both channels still at 1.08 V
* figures start at 1e6 so that a failed measure fails its row
compose starts values 1.32 1.20 1.08
compose stops values 1.08 1.10 1.08
let droop = 1e6 + 0*vector(6)
let pedestal = 1e6 + 0*vector(6)
let pedestal_diff = 1e6 + 0*vector(3)
let forward_full_fall_mv = 1e6
let feedthrough_pct = 1e6
let trial = 0
let slot = 0
while trial < 3
  let start = starts[trial]
  let stop = stops[trial]
  alterparam rail_start = $&start
  alterparam rail_stop = $&stop
  alterparam level_b = $&start
  reset
  tran 50p 1015n 0 50p

  * droop over 1 us from 10 ns after sampling, past the fall and its capacitive step
  meas tran level_a$&trial find v(in_a) at=4.9n
  meas tran level_b$&trial find v(in_b) at=4.9n
  meas tran held_a$&trial find v(hold_a) at=9.9n
  meas tran held_b$&trial find v(hold_b) at=9.9n
  meas tran moved_a$&trial find v(in_a) at=15n
  meas tran begin_a$&trial find v(hold_a) at=15n
  meas tran begin_b$&trial find v(hold_b) at=15n
  meas tran end_a$&trial find v(hold_a) at=1015n
  meas tran end_b$&trial find v(hold_b) at=1015n

  let pedestal[slot] = 1000*(held_a$&trial - level_a$&trial)
  let droop[slot] = 1000*abs(end_a$&trial - begin_a$&trial)
  let slot = slot + 1
  let pedestal[slot] = 1000*(held_b$&trial - level_b$&trial)
  let droop[slot] = 1000*abs(end_b$&trial - begin_b$&trial)
  let slot = slot + 1
  let pedestal_diff[trial] = 1000*abs(held_a$&trial - held_b$&trial - level_a$&trial + level_b$&trial)
  if trial eq 0
    let forward_full_fall_mv = 1000*(begin_a$&trial - moved_a$&trial)
  end
  if trial eq 1
    let feedthrough_pct = 100*(begin_a$&trial - held_a$&trial)/(moved_a$&trial - level_a$&trial)
  end
  let trial = trial + 1
end

let droop_mv = vecmax(droop)
let droop_still_mv = max(droop[1], max(droop[3], vecmax(droop[4,5])))
let droop_rail_fall_mv = droop[2]
let droop_rail_full_fall_mv = droop[0]
let pedestal_mv = vecmax(abs(pedestal))
let pedestal_diff_mv = vecmax(pedestal_diff)
echo "droop_mv = $&droop_mv"
echo "droop_still_mv = $&droop_still_mv"
echo "droop_rail_fall_mv = $&droop_rail_fall_mv"
echo "droop_rail_full_fall_mv = $&droop_rail_full_fall_mv"
echo "pedestal_mv = $&pedestal_mv"
echo "pedestal_diff_mv = $&pedestal_diff_mv"
echo "feedthrough_pct = $&feedthrough_pct"
echo "forward_full_fall_mv = $&forward_full_fall_mv"
.endc
.end
