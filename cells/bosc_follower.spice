* bosc_follower
.subckt bosc_follower in out vbp vddq vss
xsf vss in out out sg13_hv_pmos w=4u l=1u ng=2 ; first cut, no gm/id sweep yet
xcs out vbp vddq vddq sg13_hv_pmos w=2u l=2u ng=1 ; 10 ua at tt from the bias mirror
.ends
