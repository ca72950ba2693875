sampler gain and aperture of both channels
.csparam vq={vddq}

* rail: 1.08 V, 1.32 V and 1.20 V held still, then a 40 mV/ns ramp through 1.20 V that stays at its top
* Each still level is read twice, with the rail still and after it has returned to 1.20 V, so that the
* step between the two readings gives the feedthrough.
vsrc src 0 pwl(0 1.08 35n 1.08 36n 1.20
+ 52n 1.20 53n 1.32 85n 1.32 86n 1.20
+ 136n 1.20 137n 1.14 158.55n 1.14 163.05n 1.32)
rsrc src rail 5
vcallo cal_lo 0 1.12
vcalhi cal_hi 0 1.28
vdd vdd 0 {vdd}
vq vddq 0 {vddq}
vselr selr 0 {vdd}
vsell sell 0 0
vselh selh 0 0

* both channels sample at 20, 70, 120 and 160 ns with 100 ps edges
vsampa sampsrc_a 0 pwl(0 {vddq} 20n {vddq} 20.1n 0 52n 0 52.1n {vddq} 70n {vddq} 70.1n 0
+ 102n 0 102.1n {vddq} 120n {vddq} 120.1n 0 136n 0 136.1n {vddq} 160n {vddq} 160.1n 0)
rsampa sampsrc_a samp_a 50
vsampb sampsrc_b 0 pwl(0 {vddq} 20n {vddq} 20.1n 0 52n 0 52.1n {vddq} 70n {vddq} 70.1n 0
+ 102n 0 102.1n {vddq} 120n {vddq} 120.1n 0 136n 0 136.1n {vddq} 160n {vddq} 160.1n 0)
rsampb sampsrc_b samp_b 50

* rings start at 1 ns
vrun runsrc 0 pwl(0 0 1n 0 1.1n {vddq})
rrun runsrc run 50

xlsr selr sel_rail sel_rail_b vdd vddq 0 bosc_levelup
xlsl sell sel_lo sel_lo_b vdd vddq 0 bosc_levelup
xlsh selh sel_hi sel_hi_b vdd vddq 0 bosc_levelup

* both channels on the rail, followers as the hold load
xmuxa rail cal_lo cal_hi sel_rail sel_rail_b sel_lo sel_lo_b sel_hi sel_hi_b in_a vddq 0 bosc_mux
xmuxb rail cal_lo cal_hi sel_rail sel_rail_b sel_lo sel_lo_b sel_hi sel_hi_b in_b vddq 0 bosc_mux
xdut in_a in_b samp_a samp_b hold_a hold_b vctl_a vctl_b itrim_b osc_a osc_b run vbp vddq 0 bosc_core
xfola hold_a vctl_a vbp vddq 0 bosc_follower
xfolb hold_b vctl_b vbp vddq 0 bosc_follower
xbias vbp vbn vddq 0 bosc_bias

xwrail rail 0 cparasitic c=30f
xwina in_a 0 cparasitic c=10f
xwinb in_b 0 cparasitic c=10f
xwvca vctl_a 0 cparasitic c=10f
xwvcb vctl_b 0 cparasitic c=10f
xwitrim itrim_b 0 cparasitic c=15f

.control
set num_threads=1
save rail samp_a samp_b hold_a hold_b
tran 20p 177n 0 20p
let half = vq/2

* levels, each hold read over 10 ns so that ring ripple averages out
meas tran rail_low avg v(rail) from=10n to=19n
meas tran rail_high avg v(rail) from=60n to=69n
meas tran rail_mid avg v(rail) from=110n to=119n
meas tran rail_top avg v(rail) from=167n to=177n
foreach channel a b
  meas tran still_low_$channel avg v(hold_$channel) from=24n to=34n
  meas tran back_low_$channel avg v(hold_$channel) from=40n to=50n
  meas tran still_high_$channel avg v(hold_$channel) from=74n to=84n
  meas tran back_high_$channel avg v(hold_$channel) from=90n to=100n
  meas tran still_mid_$channel avg v(hold_$channel) from=124n to=134n
  meas tran ramp_$channel avg v(hold_$channel) from=167n to=177n
end

* gain: held step once the rail is back at 1.20 V, over the input step
* The rail's own share in hold is the difference to the still reading.
let step = rail_high - rail_low
let sampler_gain_a = (back_high_a - back_low_a)/step
let sampler_gain_b = (back_high_b - back_low_b)/step
let feedthrough_a = ((still_high_a - still_low_a) - (back_high_a - back_low_a))/step
let feedthrough_b = ((still_high_b - still_low_b) - (back_high_b - back_low_b))/step
let feedthrough_a_pct = 100*feedthrough_a
let feedthrough_b_pct = 100*feedthrough_b
let sampler_gain = (sampler_gain_a + sampler_gain_b)/2
echo "sampler_gain_a = $&sampler_gain_a"
echo "sampler_gain_b = $&sampler_gain_b"
echo "sampler_gain = $&sampler_gain"
echo "feedthrough_a_pct = $&feedthrough_a_pct"
echo "feedthrough_b_pct = $&feedthrough_b_pct"

* aperture: the rail level that the ramp's held level stands for, against the still one at 1.20 V
* With hold = c + gain x rail(ts + aperture) + feedthrough x (rail(t) - rail(ts + aperture)), the held
* rise less the feedthrough of the rail's rise, over the gain less the feedthrough, is the sampled rise.
* A failed crossing keeps the value set here, so its figure is left out.
let slope = (1.32 - 1.14)/4.5n
let edge_a = -1
let edge_b = -1
meas tran edge_a when v(samp_a)=$&half fall=4
meas tran edge_b when v(samp_b)=$&half fall=4
* The edge kicks the rail by a few mV, so the ramp's 1.20 V instant is taken from its course 30 mV earlier.
let early = rail_mid - 0.03
meas tran ramp_early when v(rail)=$&early rise=1 td=150n
let ramp_mid = ramp_early + 0.03/slope
let rail_rise = rail_top - rail_mid
let sampled_a = (ramp_a - still_mid_a - feedthrough_a*rail_rise)/sampler_gain_a
let sampled_b = (ramp_b - still_mid_b - feedthrough_b*rail_rise)/sampler_gain_b
let aperture_a_ps = 1e12*(ramp_mid + sampled_a/slope - edge_a)
let aperture_b_ps = 1e12*(ramp_mid + sampled_b/slope - edge_b)
if edge_a > 0
  echo "aperture_a_ps = $&aperture_a_ps"
end
if edge_b > 0
  echo "aperture_b_ps = $&aperture_b_ps"
end
if edge_a > 0 and edge_b > 0
  let aperture_ps = (aperture_a_ps + aperture_b_ps)/2
  echo "aperture_ps = $&aperture_ps"
end
.endc
.end
