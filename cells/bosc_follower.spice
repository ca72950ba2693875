* bosc_follower
.subckt bosc_follower in out vbp vddq vss
xsf vss in out out sg13_hv_pmos w=4u l=1u ng=2 ; gm/id near 12 at 10 ua (follower_gmid)
xcs out vbp vddq vddq sg13_hv_pmos w=2u l=2u ng=1 ; 10 ua at tt from the bias mirror
.ends
