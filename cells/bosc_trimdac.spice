* bosc_trimdac
.subckt bosc_trimdac t0 t1 t2 t3 t4 half iout vbp vbn vddq vss
* Every pmos here is one size on vbp. The reference pmos feeds four diode units, so the unit
* current is a quarter of one pmos copy and lref alone sets it, and four copies source 16 units.
* lref 13u gives 101 na, worth 2.57 mv at hold at tt (trimdac-sizing, schematic).
.param lref=13u

* reference
xpr ref vbp vddq vddq sg13_hv_pmos w=0.5u l={lref} ng=1 ; long so one copy carries four units
xd1 ref ref vss vss sg13_hv_nmos w=1u l=16u ng=1 ; same as a sink unit, 16 um2 for matching
xd2 ref ref vss vss sg13_hv_nmos w=1u l=16u ng=1 ; as xd1
xd3 ref ref vss vss sg13_hv_nmos w=1u l=16u ng=1 ; as xd1
xd4 ref ref vss vss sg13_hv_nmos w=1u l=16u ng=1 ; as xd1

* fixed source, cancelled by code 16 to 0.09 step at tt
xps1 iout vbp vddq vddq sg13_hv_pmos w=0.5u l={lref} ng=1 ; copy of xpr
xps2 iout vbp vddq vddq sg13_hv_pmos w=0.5u l={lref} ng=1 ; copy of xpr
xps3 iout vbp vddq vddq sg13_hv_pmos w=0.5u l={lref} ng=1 ; copy of xpr
xps4 iout vbp vddq vddq sg13_hv_pmos w=0.5u l={lref} ng=1 ; copy of xpr

* bit 0
xs0_1 iout ref s0 vss sg13_hv_nmos w=1u l=16u ng=1 ; unit
xw0 s0 t0 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ; 1u a unit keeps the drop equal in every bit, dnl 0.001 step at slow_cold

* bit 1
xs1_1 iout ref s1 vss sg13_hv_nmos w=1u l=16u ng=1 ; unit
xs1_2 iout ref s1 vss sg13_hv_nmos w=1u l=16u ng=1 ; unit
xw1 s1 t1 vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ; 1u a unit, as xw0

* bit 2
xs2_1 iout ref s2 vss sg13_hv_nmos w=1u l=16u ng=1 ; unit
xs2_2 iout ref s2 vss sg13_hv_nmos w=1u l=16u ng=1 ; unit
xs2_3 iout ref s2 vss sg13_hv_nmos w=1u l=16u ng=1 ; unit
xs2_4 iout ref s2 vss sg13_hv_nmos w=1u l=16u ng=1 ; unit
xw2 s2 t2 vss vss sg13_hv_nmos w=4u l=0.45u ng=1 ; 1u a unit, as xw0

* bit 3
xs3_1 iout ref s3 vss sg13_hv_nmos w=1u l=16u ng=1 ; unit
xs3_2 iout ref s3 vss sg13_hv_nmos w=1u l=16u ng=1 ; unit
xs3_3 iout ref s3 vss sg13_hv_nmos w=1u l=16u ng=1 ; unit
xs3_4 iout ref s3 vss sg13_hv_nmos w=1u l=16u ng=1 ; unit
xs3_5 iout ref s3 vss sg13_hv_nmos w=1u l=16u ng=1 ; unit
xs3_6 iout ref s3 vss sg13_hv_nmos w=1u l=16u ng=1 ; unit
xs3_7 iout ref s3 vss sg13_hv_nmos w=1u l=16u ng=1 ; unit
xs3_8 iout ref s3 vss sg13_hv_nmos w=1u l=16u ng=1 ; unit
xw3 s3 t3 vss vss sg13_hv_nmos w=8u l=0.45u ng=2 ; 1u a unit, as xw0

* bit 4
xs4_1 iout ref s4 vss sg13_hv_nmos w=1u l=16u ng=1 ; unit
xs4_2 iout ref s4 vss sg13_hv_nmos w=1u l=16u ng=1 ; unit
xs4_3 iout ref s4 vss sg13_hv_nmos w=1u l=16u ng=1 ; unit
xs4_4 iout ref s4 vss sg13_hv_nmos w=1u l=16u ng=1 ; unit
xs4_5 iout ref s4 vss sg13_hv_nmos w=1u l=16u ng=1 ; unit
xs4_6 iout ref s4 vss sg13_hv_nmos w=1u l=16u ng=1 ; unit
xs4_7 iout ref s4 vss sg13_hv_nmos w=1u l=16u ng=1 ; unit
xs4_8 iout ref s4 vss sg13_hv_nmos w=1u l=16u ng=1 ; unit
xs4_9 iout ref s4 vss sg13_hv_nmos w=1u l=16u ng=1 ; unit
xs4_10 iout ref s4 vss sg13_hv_nmos w=1u l=16u ng=1 ; unit
xs4_11 iout ref s4 vss sg13_hv_nmos w=1u l=16u ng=1 ; unit
xs4_12 iout ref s4 vss sg13_hv_nmos w=1u l=16u ng=1 ; unit
xs4_13 iout ref s4 vss sg13_hv_nmos w=1u l=16u ng=1 ; unit
xs4_14 iout ref s4 vss sg13_hv_nmos w=1u l=16u ng=1 ; unit
xs4_15 iout ref s4 vss sg13_hv_nmos w=1u l=16u ng=1 ; unit
xs4_16 iout ref s4 vss sg13_hv_nmos w=1u l=16u ng=1 ; unit
xw4 s4 t4 vss vss sg13_hv_nmos w=16u l=0.45u ng=4 ; 1u a unit, as xw0

* half step, two units in series
xh1 iout ref h1 vss sg13_hv_nmos w=1u l=16u ng=1 ; 0.508 step with xh2 at tt
xh2 h1 ref sh vss sg13_hv_nmos w=1u l=16u ng=1 ; unit
xwh sh half vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ; as xw0
.ends
