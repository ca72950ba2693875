* bosc_bias
.subckt bosc_bias vbp vbn vddq vss

* reference
xpd vbp vbp vddq vddq sg13_hv_pmos w=4u l=2u ng=1 ; twice a 2u/2u unit, 19.8 ua at tt, 16.6 slow_cold, 23.1 fast_hot (bias-sizing)
xr1 vbp mid vss rppd w=0.5u l=90u b=0 ; 1.8 v over about 92 kohm sets the reference
xr2 mid vss vss rppd w=0.5u l=90u b=0 ; second half of the string, kept short for the layout

* nmos reference
xpn vbn vbp vddq vddq sg13_hv_pmos w=1u l=2u ng=1 ; a quarter of the reference, 5.3 ua at tt (bias-sizing)
xnd vbn vbn vss vss sg13_hv_nmos w=1u l=2u ng=1 ; diode for nmos mirrors
.ends
