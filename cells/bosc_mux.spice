* bosc_mux
.subckt bosc_mux rail cal_lo cal_hi sel_rail sel_rail_b sel_lo sel_lo_b sel_hi sel_hi_b out vddq vss
* The nmos carries the path. The pmos wells stay at vddq because a well tied to its own
* input would forward-bias a deselected gate's output junction whenever the selected level
* is higher (rail at 1.32 V against cal_lo at 1.12 V).

* rail
xnr out sel_rail rail vss sg13_hv_nmos w=48u l=0.6u ng=4 ; 63 ohm at 1.08 v, 86 ohm at 1.32 v, slow_cold (mux_switch), 36u loses 3 % of bandwidth (sampler_tracking)
xpr out sel_rail_b rail vddq sg13_hv_pmos w=2u l=0.5u ng=1 ; off under 2 v body bias, kept small for node load

* cal_lo
xnl out sel_lo cal_lo vss sg13_hv_nmos w=48u l=0.6u ng=4 ; same as rail so calibration sees the rail path
xpl out sel_lo_b cal_lo vddq sg13_hv_pmos w=2u l=0.5u ng=1 ; as rail pmos

* cal_hi
xnh out sel_hi cal_hi vss sg13_hv_nmos w=48u l=0.6u ng=4 ; same as rail
xph out sel_hi_b cal_hi vddq sg13_hv_pmos w=2u l=0.5u ng=1 ; as rail pmos

.ends
