trim search level: both calibration gates of both muxes on
.include corner.sp
.include bosc_mux.spice

vlo lo_src 0 1.12
rlo lo_src cal_lo 50
vhi hi_src 0 1.28
rhi hi_src cal_hi 50
vg gate 0 {vddq}

xmuxa 0 cal_lo cal_hi 0 {vddq} gate 0 gate 0 in_a {vddq} 0 bosc_mux
xmuxb 0 cal_lo cal_hi 0 {vddq} gate 0 gate 0 in_b {vddq} 0 bosc_mux

* the same with cal_lo alone, for the path's own resistance
xmuxc 0 cal_lo cal_hi 0 {vddq} gate 0 0 {vddq} in_c {vddq} 0 bosc_mux
itest in_c 0 10u

.control
set num_threads=1
op
let level_v = v(in_a)
let drawn_ma = -i(vhi) * 1e3
let cal_lo_v = v(cal_lo)
let cal_hi_v = v(cal_hi)
let path_ohm = (v(cal_lo) - v(in_c)) / 10e-6
echo "level_v = $&level_v"
echo "drawn_ma = $&drawn_ma"
echo "cal_lo_v = $&cal_lo_v"
echo "cal_hi_v = $&cal_hi_v"
echo "path_ohm = $&path_ohm"
.endc
.end
