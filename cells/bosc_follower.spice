* bosc_follower
.subckt bosc_follower in out vbp vddq vss
* The follower is kept small. Its gate hangs on the floating hold node, and 8u/2u settled
* slowly enough into the v-to-i gate to pull hold by 2.4 mV over the first 30 ns of hold on
* the extracted core at fast_hot, against 0.46 mV at 4u/0.8u (vco_band). Its own offset is
* trimmed out with the rest.
xsf vss in out out sg13_hv_pmos w=4u l=0.8u ng=2 ; 55 mv less level than 4u/1u at tt puts f_mid at 316 mhz, 227 to 376 over the corners (vco_band); about 2.5 mv offset per sigma
xcs out vbp vddq vddq sg13_hv_pmos w=2u l=2u ng=1 ; 10 ua at tt, half the bias diode; 1.26 mv offset per sigma (vco-mismatch)
.ends
