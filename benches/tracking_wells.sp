tracking bandwidth with the n-well junctions that the core's extraction leaves out
* written by make core-wells from the drawn core
.include $ROOT/build/gds/bosc_core_wells.spice
.param vrail=1.2
.csparam vq={vddq}

* outside world
vsrc src 0 dc {vrail} ac 1
rsrc src rail 5
vcallo cal_lo 0 1.12
vcalhi cal_hi 0 1.28
vdd vdd 0 {vdd}
vq vddq 0 {vddq}
vselr selr 0 {vdd}
vsell sell 0 0
vselh selh 0 0
vsampa sampsrc_a 0 {vddq}
rsampa sampsrc_a samp_a 50
vsampb sampsrc_b 0 {vddq}
rsampb sampsrc_b samp_b 50

* rings stopped, as in reset
vrun runsrc 0 0
rrun runsrc run 50

* selects through the level shifters
xlsr selr sel_rail sel_rail_b vdd vddq 0 bosc_levelup
xlsl sell sel_lo sel_lo_b vdd vddq 0 bosc_levelup
xlsh selh sel_hi sel_hi_b vdd vddq 0 bosc_levelup

* both channels in track, followers as the hold load
xmuxa rail cal_lo cal_hi sel_rail sel_rail_b sel_lo sel_lo_b sel_hi sel_hi_b in_a vddq 0 bosc_mux
xmuxb rail cal_lo cal_hi sel_rail sel_rail_b sel_lo sel_lo_b sel_hi sel_hi_b in_b vddq 0 bosc_mux
xdut in_a in_b samp_a samp_b hold_a hold_b vctl_a vctl_b itrim_b osc_a osc_b run vbp vddq 0 bosc_core
xfola hold_a vctl_a vbp vddq 0 bosc_follower
xfolb hold_b vctl_b vbp vddq 0 bosc_follower
xbias vbp vbn vddq 0 bosc_bias

* switch wells on in, dummy wells on hold
xwells hold_a hold_b in_a in_b 0 bosc_core_wells

* routes between the cells
xwrail rail 0 cparasitic c=30f
xwina in_a 0 cparasitic c=10f
xwinb in_b 0 cparasitic c=10f
xwvca vctl_a 0 cparasitic c=10f
xwvcb vctl_b 0 cparasitic c=10f

.control
set num_threads=1
set wr_singlescale
save hold_a
let bw = vector(3)
let index = 0
foreach level 1.08 1.20 1.32
  alterparam vrail=$level
  reset
  ac dec 40 1meg 20g
  let gain = db(v(hold_a))
  let target = gain[0] - 3
  meas ac f3db when gain=$&target fall=1
  wrdata tracking_$level gain
  let bw[index] = f3db/1e9
  let index = index + 1
end
let bw_1v08 = bw[0]
let bw_1v20 = bw[1]
let bw_1v32 = bw[2]
let bw_min = vecmin(bw)
echo "bw_1v08_ghz = $&bw_1v08"
echo "bw_1v20_ghz = $&bw_1v20"
echo "bw_1v32_ghz = $&bw_1v32"
echo "bw_ghz = $&bw_min"
.endc
.end
