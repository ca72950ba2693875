* bosc_follower
.subckt bosc_follower in out vbp vddq vss
xsf vss in out out sg13_hv_pmos w=4u l=1u ng=2 ; gain 0.997, out 2.24 v at 1.20 v in, tt (follower_sweep)
xcs out vbp vddq vddq sg13_hv_pmos w=2u l=2u ng=1 ; 10 ua at tt, half the bias diode
.ends
