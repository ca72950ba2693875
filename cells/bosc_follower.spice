* bosc_follower
.subckt bosc_follower in out vbp vddq vss
* The follower is kept small. Its gate hangs on the floating hold node, and 8u/2u settled
* slowly enough into the v-to-i gate to pull hold by 2.4 mV over the first 30 ns of hold on
* the extracted core at fast_hot, against 0.46 mV at 4u/1u (sampler-droop). Its own offset is
* trimmed out at cal_lo.
xsf vss in out out sg13_hv_pmos w=4u l=1u ng=2 ; gain 0.997, out 2.24 v at 1.20 v in, tt (follower_sweep); 2.42 mv offset per sigma (vco-mismatch)
xcs out vbp vddq vddq sg13_hv_pmos w=2u l=2u ng=1 ; 10 ua at tt, half the bias diode; 1.26 mv offset per sigma (vco-mismatch)
.ends
