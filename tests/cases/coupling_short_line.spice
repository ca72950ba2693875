* bosc_core, extracted by Magic
.subckt bosc_core in_a in_b osc_a osc_b vss
Cw0 xva_n1 vss 2e-15
Cw1 xva_n1 xvb_n1 0.01f
Cw2 xva_n2 xva_n1 1.5e-15
Cw3 xva_n3 vss 1.1e-15
Cw4 xva_n4 vss 1.2e-15
Cw5 xva_n5 vss 4e-15
Cw6 itrim_a xvb_n5 3e-17
Cw7 xva_buf osc_a 0.9e-15
Cw8 xvb_n2 vss 1.6e-15
Cw9 xvb_n3 1.7e-15
Cw10 xvb_n4 vss 1.8e-15
Cw11 xvb_n5 vss 4.2e-15
Cw12 xvb_buf vss 0.8e-15
Cw13 in_a in_b 2e-16
.ends bosc_core
