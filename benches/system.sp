* bosc whole circuit with the sequencer rtl through d_cosim
.include cells/bosc_afe.spice
.include sg13g2_stdcell.spice

.param skew=4n
.param rail_low=1.15
.csparam vd={vdd}

* supplies
vvdd vdd 0 {vdd}
vvddq vddq 0 {vddq}

* rail from 5 ohm, a 100 mV step between samp_a and samp_b of the two 1 us frames
vrail rail_src 0 pwl(
+ 0 {rail_low} {2300.1n+skew/2} {rail_low} {2300.3n+skew/2} {rail_low+0.1}
+ {3420.1n+skew/2} {rail_low+0.1} {3420.3n+skew/2} {rail_low}
+ )
rrail rail_src rail 5

* calibration levels
vcallo cal_lo_src 0 1.12
rcallo cal_lo_src cal_lo 50
vcalhi cal_hi_src 0 1.28
rcalhi cal_hi_src cal_hi 50

* sample clocks at vddq, falling edge samples, b lags a by skew
* Track starts 10 ns after the logic's done, so a mux change settles before the next sample.
vsamp_a samp_a_src 0 pwl(
+ 0 {vddq} 60n {vddq} 60.1n 0
+ 335n 0 335.1n {vddq} 380n {vddq} 380.1n 0
+ 655n 0 655.1n {vddq} 700n {vddq} 700.1n 0
+ 975n 0 975.1n {vddq} 1020n {vddq} 1020.1n 0
+ 1295n 0 1295.1n {vddq} 1340n {vddq} 1340.1n 0
+ 1615n 0 1615.1n {vddq} 1660n {vddq} 1660.1n 0
+ 1935n 0 1935.1n {vddq} 1980n {vddq} 1980.1n 0
+ 2255n 0 2255.1n {vddq} 2300n {vddq} 2300.1n 0
+ 3385n 0 3385.1n {vddq} 3420n {vddq} 3420.1n 0
+ )
rsamp_a samp_a_src samp_a 50
vsamp_b samp_b_src 0 pwl(
+ 0 {vddq} {60n+skew} {vddq} {60.1n+skew} 0
+ 335n 0 335.1n {vddq} {380n+skew} {vddq} {380.1n+skew} 0
+ 655n 0 655.1n {vddq} {700n+skew} {vddq} {700.1n+skew} 0
+ 975n 0 975.1n {vddq} {1020n+skew} {vddq} {1020.1n+skew} 0
+ 1295n 0 1295.1n {vddq} {1340n+skew} {vddq} {1340.1n+skew} 0
+ 1615n 0 1615.1n {vddq} {1660n+skew} {vddq} {1660.1n+skew} 0
+ 1935n 0 1935.1n {vddq} {1980n+skew} {vddq} {1980.1n+skew} 0
+ 2255n 0 2255.1n {vddq} {2300n+skew} {vddq} {2300.1n+skew} 0
+ 3385n 0 3385.1n {vddq} {3420n+skew} {vddq} {3420.1n+skew} 0
+ )
rsamp_b samp_b_src samp_b 50

* logic inputs on vdd
vclk clk_src 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 22n 0 22.1n {vdd})
rrst rst_src rst_n 50
vfast fast_src 0 {vdd}
rfast fast_src test_fast 50
vstart start_src 0 pwl(
+ 0 0
+ 70n 0 70.1n {vdd} 80n {vdd} 80.1n 0
+ 390n 0 390.1n {vdd} 400n {vdd} 400.1n 0
+ 710n 0 710.1n {vdd} 720n {vdd} 720.1n 0
+ 1030n 0 1030.1n {vdd} 1040n {vdd} 1040.1n 0
+ 1350n 0 1350.1n {vdd} 1360n {vdd} 1360.1n 0
+ 1670n 0 1670.1n {vdd} 1680n {vdd} 1680.1n 0
+ 1990n 0 1990.1n {vdd} 2000n {vdd} 2000.1n 0
+ 2310n 0 2310.1n {vdd} 2320n {vdd} 2320.1n 0
+ 3430n 0 3430.1n {vdd} 3440n {vdd} 3440.1n 0
+ )
rstart start_src start 50

* analog front end
xafe rail cal_lo cal_hi samp_a samp_b sel_rail sel_lo sel_hi t0 t1 t2 t3 t4 half rst_n
+ vco_a vco_b vdd vddq 0 bosc_afe

* counter clock inputs
xbufva vco_a_in vco_a vdd 0 sg13g2_buf_1
xbufvb vco_b_in vco_b vdd 0 sg13g2_buf_1

* logic
ain [clk rst_n test_fast start vco_a_in vco_b_in] [d_clk d_rst_n d_test_fast d_start d_vco_a d_vco_b] to_logic
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
alogic [d_clk d_rst_n d_test_fast d_start d_vco_a d_vco_b]
+ [d_done d_cal_done d_sel_rail d_sel_lo d_sel_hi d_t4 d_t3 d_t2 d_t1 d_t0 d_half
+ d_ca11 d_ca10 d_ca9 d_ca8 d_ca7 d_ca6 d_ca5 d_ca4 d_ca3 d_ca2 d_ca1 d_ca0 d_cb11 d_cb10 d_cb9 d_cb8 d_cb7 d_cb6 d_cb5 d_cb4 d_cb3 d_cb2 d_cb1 d_cb0
+ d_loa11 d_loa10 d_loa9 d_loa8 d_loa7 d_loa6 d_loa5 d_loa4 d_loa3 d_loa2 d_loa1 d_loa0 d_lob11 d_lob10 d_lob9 d_lob8 d_lob7 d_lob6 d_lob5 d_lob4 d_lob3 d_lob2 d_lob1 d_lob0
+ d_hia11 d_hia10 d_hia9 d_hia8 d_hia7 d_hia6 d_hia5 d_hia4 d_hia3 d_hia2 d_hia1 d_hia0 d_hib11 d_hib10 d_hib9 d_hib8 d_hib7 d_hib6 d_hib5 d_hib4 d_hib3 d_hib2 d_hib1 d_hib0] logic
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/bosc_ctrl_cosim.vvp"] delay=10p

* logic outputs, steering ones through a kit buffer each
aout [d_done d_cal_done d_sel_rail d_sel_lo d_sel_hi d_t4 d_t3 d_t2 d_t1 d_t0 d_half d_ca11 d_ca10 d_ca9 d_ca8 d_ca7 d_ca6 d_ca5 d_ca4 d_ca3 d_ca2 d_ca1 d_ca0 d_cb11 d_cb10 d_cb9 d_cb8 d_cb7 d_cb6 d_cb5 d_cb4 d_cb3 d_cb2 d_cb1 d_cb0 d_loa11 d_loa10 d_loa9 d_loa8 d_loa7 d_loa6 d_loa5 d_loa4 d_loa3 d_loa2 d_loa1 d_loa0 d_lob11 d_lob10 d_lob9 d_lob8 d_lob7 d_lob6 d_lob5 d_lob4 d_lob3 d_lob2 d_lob1 d_lob0 d_hia11 d_hia10 d_hia9 d_hia8 d_hia7 d_hia6 d_hia5 d_hia4 d_hia3 d_hia2 d_hia1 d_hia0 d_hib11 d_hib10 d_hib9 d_hib8 d_hib7 d_hib6 d_hib5 d_hib4 d_hib3 d_hib2 d_hib1 d_hib0]
+ [l_done l_cal_done l_sel_rail l_sel_lo l_sel_hi l_t4 l_t3 l_t2 l_t1 l_t0 l_half
+ ca11 ca10 ca9 ca8 ca7 ca6 ca5 ca4 ca3 ca2 ca1 ca0 cb11 cb10 cb9 cb8 cb7 cb6 cb5 cb4 cb3 cb2 cb1 cb0
+ loa11 loa10 loa9 loa8 loa7 loa6 loa5 loa4 loa3 loa2 loa1 loa0 lob11 lob10 lob9 lob8 lob7 lob6 lob5 lob4 lob3 lob2 lob1 lob0
+ hia11 hia10 hia9 hia8 hia7 hia6 hia5 hia4 hia3 hia2 hia1 hia0 hib11 hib10 hib9 hib8 hib7 hib6 hib5 hib4 hib3 hib2 hib1 hib0] from_logic
.model from_logic dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
xbsr sel_rail l_sel_rail vdd 0 sg13g2_buf_1
xbsl sel_lo l_sel_lo vdd 0 sg13g2_buf_1
xbsh sel_hi l_sel_hi vdd 0 sg13g2_buf_1
xbt4 t4 l_t4 vdd 0 sg13g2_buf_1
xbt3 t3 l_t3 vdd 0 sg13g2_buf_1
xbt2 t2 l_t2 vdd 0 sg13g2_buf_1
xbt1 t1 l_t1 vdd 0 sg13g2_buf_1
xbt0 t0 l_t0 vdd 0 sg13g2_buf_1
xbhalf half l_half vdd 0 sg13g2_buf_1

* Both rings share every time step, so the count difference is the figure that matters.
* reltol 1e-3 gives the same counts as 1e-4 on the first conversion at tt and halves the run time.
.options interp reltol=1e-3

* The logic's outputs are low until its first evaluation, so no mux path is on at the
* operating point and each mux node floats with the switch well on it. 1 Tohm from every
* node to ground (1 pA at 1 V) lets gmin stepping converge without the transient fallback.
.options rshunt=1e12

.control
set num_threads=1
save rst_n vco_a vco_b l_done l_cal_done i(vvddq) ca11 ca10 ca9 ca8 ca7 ca6 ca5 ca4 ca3 ca2 ca1 ca0 cb11 cb10 cb9 cb8 cb7 cb6 cb5 cb4 cb3 cb2 cb1 cb0
+ loa11 loa10 loa9 loa8 loa7 loa6 loa5 loa4 loa3 loa2 loa1 loa0 lob11 lob10 lob9 lob8 lob7 lob6 lob5 lob4 lob3 lob2 lob1 lob0
+ hia11 hia10 hia9 hia8 hia7 hia6 hia5 hia4 hia3 hia2 hia1 hia0 hib11 hib10 hib9 hib8 hib7 hib6 hib5 hib4 hib3 hib2 hib1 hib0
+ t0 t1 t2 t3 t4
* A 50 ps step cap left a channel that samples alone up to 4 mV off, differently
* in every frame, and with samp_b 4 ns late the two errors differ.
tran 20p 4520n
let half_vdd = vd / 2

* conversions until cal_done
meas tran cal_time when v(l_cal_done)=$&half_vdd rise=1
let cal_conversions = 0
meas tran done_1 when v(l_done)=$&half_vdd rise=1
let cal_conversions = cal_conversions + (done_1 le cal_time + 2e-9)
meas tran done_2 when v(l_done)=$&half_vdd rise=2
let cal_conversions = cal_conversions + (done_2 le cal_time + 2e-9)
meas tran done_3 when v(l_done)=$&half_vdd rise=3
let cal_conversions = cal_conversions + (done_3 le cal_time + 2e-9)
meas tran done_4 when v(l_done)=$&half_vdd rise=4
let cal_conversions = cal_conversions + (done_4 le cal_time + 2e-9)
meas tran done_5 when v(l_done)=$&half_vdd rise=5
let cal_conversions = cal_conversions + (done_5 le cal_time + 2e-9)
meas tran done_6 when v(l_done)=$&half_vdd rise=6
let cal_conversions = cal_conversions + (done_6 le cal_time + 2e-9)
meas tran done_7 when v(l_done)=$&half_vdd rise=7
let cal_conversions = cal_conversions + (done_7 le cal_time + 2e-9)
meas tran done_8 when v(l_done)=$&half_vdd rise=8
let cal_conversions = cal_conversions + (done_8 le cal_time + 2e-9)
meas tran done_9 when v(l_done)=$&half_vdd rise=9
let cal_conversions = cal_conversions + (done_9 le cal_time + 2e-9)

* counts and records
let count_a = (1*v(ca0) + 2*v(ca1) + 4*v(ca2) + 8*v(ca3) + 16*v(ca4) + 32*v(ca5) + 64*v(ca6) + 128*v(ca7) + 256*v(ca8) + 512*v(ca9) + 1024*v(ca10) + 2048*v(ca11)) / vd
let count_b = (1*v(cb0) + 2*v(cb1) + 4*v(cb2) + 8*v(cb3) + 16*v(cb4) + 32*v(cb5) + 64*v(cb6) + 128*v(cb7) + 256*v(cb8) + 512*v(cb9) + 1024*v(cb10) + 2048*v(cb11)) / vd
let lo_a = (1*v(loa0) + 2*v(loa1) + 4*v(loa2) + 8*v(loa3) + 16*v(loa4) + 32*v(loa5) + 64*v(loa6) + 128*v(loa7) + 256*v(loa8) + 512*v(loa9) + 1024*v(loa10) + 2048*v(loa11)) / vd
let lo_b = (1*v(lob0) + 2*v(lob1) + 4*v(lob2) + 8*v(lob3) + 16*v(lob4) + 32*v(lob5) + 64*v(lob6) + 128*v(lob7) + 256*v(lob8) + 512*v(lob9) + 1024*v(lob10) + 2048*v(lob11)) / vd
let hi_a = (1*v(hia0) + 2*v(hia1) + 4*v(hia2) + 8*v(hia3) + 16*v(hia4) + 32*v(hia5) + 64*v(hia6) + 128*v(hia7) + 256*v(hia8) + 512*v(hia9) + 1024*v(hia10) + 2048*v(hia11)) / vd
let hi_b = (1*v(hib0) + 2*v(hib1) + 4*v(hib2) + 8*v(hib3) + 16*v(hib4) + 32*v(hib5) + 64*v(hib6) + 128*v(hib7) + 256*v(hib8) + 512*v(hib9) + 1024*v(hib10) + 2048*v(hib11)) / vd
meas tran up_a find count_a at=3400n
meas tran up_b find count_b at=3400n
meas tran down_a find count_a at=4515n
meas tran down_b find count_b at=4515n
meas tran lo_a_count find lo_a at=4515n
meas tran lo_b_count find lo_b at=4515n
meas tran hi_a_count find hi_a at=4515n
meas tran hi_b_count find hi_b at=4515n
let lo_residual = abs(lo_b_count - lo_a_count)
let hi_residual = abs(hi_b_count - hi_a_count)
let cal_residual_counts = (lo_residual ge hi_residual) * lo_residual + (lo_residual lt hi_residual) * hi_residual
let step_up_counts = up_b - up_a
let step_down_counts = down_b - down_a
let step_counts = (step_up_counts - step_down_counts) / 2

* code left by the calibration
meas tran code_t0 find v(t0) at=4515n
meas tran code_t1 find v(t1) at=4515n
meas tran code_t2 find v(t2) at=4515n
meas tran code_t3 find v(t3) at=4515n
meas tran code_t4 find v(t4) at=4515n
let trim_code = (code_t0 gt half_vdd) + 2*(code_t1 gt half_vdd) + 4*(code_t2 gt half_vdd) + 8*(code_t3 gt half_vdd) + 16*(code_t4 gt half_vdd)

* ring start-up from reset release
meas tran release when v(rst_n)=$&half_vdd rise=1
meas tran first_a when v(vco_a)=$&half_vdd cross=1 td=$&release
meas tran first_b when v(vco_b)=$&half_vdd cross=1 td=$&release
let startup_a_ns = (first_a - release) * 1e9
let startup_b_ns = (first_b - release) * 1e9
let startup_ns = (startup_a_ns ge startup_b_ns) * startup_a_ns + (startup_a_ns lt startup_b_ns) * startup_b_ns

* vddq current over the first 1 us window
meas tran iddq avg i(vvddq) from=2345n to=3325n
let iddq_ma = abs(iddq) * 1000

echo "cal_conversions = $&cal_conversions"
echo "cal_residual_counts = $&cal_residual_counts"
echo "step_up_counts = $&step_up_counts"
echo "step_down_counts = $&step_down_counts"
echo "step_counts = $&step_counts"
echo "trim_code = $&trim_code"
echo "iddq_ma = $&iddq_ma"
echo "startup_a_ns = $&startup_a_ns"
echo "startup_b_ns = $&startup_b_ns"
echo "startup_ns = $&startup_ns"
.endc
.end
