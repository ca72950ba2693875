* bosc_afe
.subckt bosc_afe rail cal_lo cal_hi samp_a samp_b sel_rail sel_lo sel_hi t0 t1 t2 t3 t4 half
+ rst_n vco_a vco_b vdd vddq vss

* mux selects to vddq level
xlsr sel_rail sel_rail_q sel_rail_qb vdd vddq vss bosc_levelup
xlsl sel_lo sel_lo_q sel_lo_qb vdd vddq vss bosc_levelup
xlsh sel_hi sel_hi_q sel_hi_qb vdd vddq vss bosc_levelup

* rings run once reset is released
xlsrun rst_n run run_b vdd vddq vss bosc_levelup

* two channels
xmuxa rail cal_lo cal_hi sel_rail_q sel_rail_qb sel_lo_q sel_lo_qb sel_hi_q sel_hi_qb in_a vddq vss bosc_mux
xmuxb rail cal_lo cal_hi sel_rail_q sel_rail_qb sel_lo_q sel_lo_qb sel_hi_q sel_hi_qb in_b vddq vss bosc_mux
xcore in_a in_b samp_a samp_b hold_a hold_b vctl_a vctl_b itrim_b osc_a osc_b run vbp vddq vss bosc_core
xfola hold_a vctl_a vbp vddq vss bosc_follower
xfolb hold_b vctl_b vbp vddq vss bosc_follower
xdsa osc_a vco_a vdd vss bosc_downshift
xdsb osc_b vco_b vdd vss bosc_downshift

* trim and bias
xdac t0 t1 t2 t3 t4 half itrim_b vbp vbn vddq vss bosc_trimdac
xbias vbp vbn vddq vss bosc_bias

* wire loads, about 0.1 fF/um
* rail and calibration levels run past both muxes
xwrail rail vss cparasitic c=30f
xwcallo cal_lo vss cparasitic c=20f
xwcalhi cal_hi vss cparasitic c=20f
* selects run to both muxes
xwsr sel_rail_q vss cparasitic c=15f
xwsrb sel_rail_qb vss cparasitic c=15f
xwsl sel_lo_q vss cparasitic c=15f
xwslb sel_lo_qb vss cparasitic c=15f
xwsh sel_hi_q vss cparasitic c=15f
xwshb sel_hi_qb vss cparasitic c=15f
* mux to core and follower to core
xwina in_a vss cparasitic c=10f
xwinb in_b vss cparasitic c=10f
xwvca vctl_a vss cparasitic c=10f
xwvcb vctl_b vss cparasitic c=10f
* reset to both rings
xwrun run vss cparasitic c=10f
* bias to both followers and the dac
xwvbp vbp vss cparasitic c=20f
xwvbn vbn vss cparasitic c=10f
xwitrim itrim_b vss cparasitic c=15f
* core to down-shifters and on to the logic
xwosca osc_a vss cparasitic c=10f
xwoscb osc_b vss cparasitic c=10f
xwvcoa vco_a vss cparasitic c=20f
xwvcob vco_b vss cparasitic c=20f
* logic to the dac
xwt0 t0 vss cparasitic c=10f
xwt1 t1 vss cparasitic c=10f
xwt2 t2 vss cparasitic c=10f
xwt3 t3 vss cparasitic c=10f
xwt4 t4 vss cparasitic c=10f
xwhalf half vss cparasitic c=10f
.ends
