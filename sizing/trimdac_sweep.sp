* trim dac static sweep
.include corner.sp
.include bosc_bias.spice
.include bosc_follower.spice
.include bosc_vco.spice
.include bosc_trimdac.spice

vq vddq 0 {vddq}
xbias vbp vbn vddq 0 bosc_bias

* channel b from hold to itrim, with a test current where the dac sinks
vhold hold 0 1.12
xf hold vctl vbp vddq 0 bosc_follower
xv vctl itrim osc vddq vbp vddq 0 bosc_vco
itest itrim 0 0

* dac into a fixed iout, set to the itrim level below
vout iout 0 2.3
* bits 0 to 4 and half from one swept code, half is code 32 and up
vcode code 0 0
bt0 t0 0 v = vd * (floor(v(code) + 0.5) - 2 * floor(v(code) / 2 + 0.25))
bt1 t1 0 v = vd * (floor(v(code) / 2 + 0.25) - 2 * floor(v(code) / 4 + 0.125))
bt2 t2 0 v = vd * (floor(v(code) / 4 + 0.125) - 2 * floor(v(code) / 8 + 0.0625))
bt3 t3 0 v = vd * (floor(v(code) / 8 + 0.0625) - 2 * floor(v(code) / 16 + 0.03125))
bt4 t4 0 v = vd * (floor(v(code) / 16 + 0.03125) - 2 * floor(v(code) / 32 + 0.015625))
bhalf half 0 v = vd * floor(v(code) / 32 + 0.015625)
xdac t0 t1 t2 t3 t4 half iout vbp vbn vddq 0 bosc_trimdac

.param vd={vdd}
.csparam vd={vdd}

.control
set num_threads=1

* itrim current worth one volt at hold, at cal_lo
dc vhold 1.12 1.125 5m
let level = v(itrim)[0]
let by_hold = (v(itrim)[1] - v(itrim)[0]) / 5m
set level = "$&level"
set by_hold = "$&by_hold"
dc itest 0 100n 100n
let gain = $by_hold / ((v(itrim)[1] - v(itrim)[0]) / 100n)
set gain = "$&gain"

* dac sink current against code, with half low and high
alter vout dc=$level
dc vcode 0 63 1
let sink = -i(vout)
let unit = (sink[31] - sink[0]) / 31
let steps = (sink[1,31] - sink[0,30]) / unit
let dnl_steps = vecmax(abs(steps - 1))
let half_steps = mean(sink[32,63] - sink[0,31]) / unit
let code16_steps = sink[16] / unit
let unit_na = unit * 1e9
let step_mv = unit / $gain * 1e3
let range_mv = (sink[31] - sink[0]) / 2 / $gain * 1e3
let gain_ua_per_v = $gain * 1e6
let unit_target_na = 2.5m * $gain * 1e9
echo "itrim_v = $level"
echo "gain_ua_per_v = $&gain_ua_per_v"
echo "unit_na = $&unit_na"
echo "unit_target_na = $&unit_target_na"
echo "step_mv = $&step_mv"
echo "range_mv = $&range_mv"
echo "dnl_steps = $&dnl_steps"
echo "half_steps = $&half_steps"
echo "code16_steps = $&code16_steps"
.endc
.end
