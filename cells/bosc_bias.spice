* bosc_bias
.subckt bosc_bias vbp vbn vddq vss
* reference, about 20 uA at tt
xpd vbp vbp vddq vddq sg13_hv_pmos w=4u l=2u ng=1
xr1 vbp mid vss rppd w=0.5u l=90u b=0
xr2 mid vss vss rppd w=0.5u l=90u b=0

* nmos reference, 5 uA
xpn vbn vbp vddq vddq sg13_hv_pmos w=1u l=2u ng=1
xnd vbn vbn vss vss sg13_hv_nmos w=1u l=2u ng=1
.ends
