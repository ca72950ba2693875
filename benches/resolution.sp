resolution of channel a across the rail, seven held levels
.csparam vq={vddq}
.csparam vd={vdd}

* rail steps 40 mv every 150 ns, each during track
vsrc src 0 pwl(0 1.08 150n 1.08 151n 1.12 300n 1.12 301n 1.16 450n 1.16 451n 1.20
+ 600n 1.20 601n 1.24 750n 1.24 751n 1.28 900n 1.28 901n 1.32)
rsrc src rail 5
vcallo cal_lo 0 1.12
vcalhi cal_hi 0 1.28
vdd vdd 0 {vdd}
vq vddq 0 {vddq}
vqf vddqf 0 {vddq}
vselr selr 0 {vdd}
vsell sell 0 0
vselh selh 0 0

* sampling edge 25 ns into each step, 100 ps fall
vsamp sampsrc 0 pulse({vddq} 0 25n 100p 100p 125n 150n)
rsamp sampsrc samp 50

* rings start at 1 ns
vrun runsrc 0 pwl(0 0 1n 0 1.1n {vddq})
rrun runsrc run 50

xlsr selr sel_rail sel_rail_b vdd vddqf 0 bosc_levelup
xlsl sell sel_lo sel_lo_b vdd vddqf 0 bosc_levelup
xlsh selh sel_hi sel_hi_b vdd vddqf 0 bosc_levelup

* channel b shares the mux and the clock
xmux rail cal_lo cal_hi sel_rail sel_rail_b sel_lo sel_lo_b sel_hi sel_hi_b in vddqf 0 bosc_mux
xdut in in samp samp hold_a hold_b vctl_a vctl_b itrim_b osc_a osc_b run vbp vddq 0 bosc_core
xfola hold_a vctl_a vbp vddqf 0 bosc_follower
xfolb hold_b vctl_b vbp vddqf 0 bosc_follower
xbias vbp vbn vddqf 0 bosc_bias
xdsa osc_a vco_a vdd 0 bosc_downshift
xdsb osc_b vco_b vdd 0 bosc_downshift

xwrail rail 0 cparasitic c=30f
xwin in 0 cparasitic c=20f
xwvca vctl_a 0 cparasitic c=10f
xwvcb vctl_b 0 cparasitic c=10f
xwvbp vbp 0 cparasitic c=20f
xwitrim itrim_b 0 cparasitic c=15f
xwosca osc_a 0 cparasitic c=10f
xwoscb osc_b 0 cparasitic c=10f
xwvcoa vco_a 0 cparasitic c=20f
xwvcob vco_b 0 cparasitic c=20f

* Starting from zero, ngspice's gmin and source stepping do not reach the operating point with
* the rings stopped at slow_cold, and the transient fallback that follows leaves it unproven.
* 100 Tohm from every node to ground (0.01 pA at 1 V) lets gmin stepping finish.
.options rshunt=1e14

.control
set num_threads=1
* osc swings to the buffer's own supply, so the down-shifted output is timed
save vco_a vq#branch
tran 20p 1050n

let half = vd/2
let freq = vector(7)
let failed = 0
let step = 0
while step < 7
  let start = step*150n + 45n
  let first = 0
  let second = 0
  let last = 0
  meas tran first when v(vco_a)=$&half rise=1 td=$&start
  meas tran second when v(vco_a)=$&half rise=2 td=$&start
  if second > first
    let periods = floor((step*150n + 147n - first)/(second - first))
    if periods > 1
      meas tran last when v(vco_a)=$&half rise=$&periods td=$&start
    end
  end
  if last > second
    let freq[step] = (periods - 1)/(last - first)/1e6
  else
    let failed = failed + 1
    echo "no periods of vco_a in hold, step $&step"
  end
  let step = step + 1
end

* every step is 40 mv of rail
let slope = (freq[1,6] - freq[0,5])/0.04
let kvco_mhz_per_v = vecmin(slope)
let kvco_max_mhz_per_v = vecmax(slope)
let f_mid_mhz = freq[3]
let f_low_mhz = freq[0]
let f_high_mhz = freq[6]
let resolution_mv = 1000/kvco_mhz_per_v
meas tran core_current avg i(vq) from=495n to=595n
let core_iddq_ua = -core_current*1e6
if failed eq 0
  echo "kvco_mhz_per_v = $&kvco_mhz_per_v"
  echo "kvco_max_mhz_per_v = $&kvco_max_mhz_per_v"
  echo "f_mid_mhz = $&f_mid_mhz"
  echo "f_low_mhz = $&f_low_mhz"
  echo "f_high_mhz = $&f_high_mhz"
  echo "resolution_mv = $&resolution_mv"
  echo "core_iddq_ua = $&core_iddq_ua"
end
.endc
.end
