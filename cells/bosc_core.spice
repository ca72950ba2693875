* bosc_core
.include bosc_sampler.spice
.include bosc_vco.spice
.subckt bosc_core in_a in_b samp_a samp_b hold_a hold_b vctl_a vctl_b itrim_b osc_a osc_b run vbp vddq vss
xsa in_a samp_a hold_a vddq vss bosc_sampler
xsb in_b samp_b hold_b vddq vss bosc_sampler
xva vctl_a itrim_a osc_a run vbp vddq vss bosc_vco
xvb vctl_b itrim_b osc_b run vbp vddq vss bosc_vco
.ends
