* bosc_trimdac
.subckt bosc_trimdac t0 t1 t2 t3 t4 half iout vbp vbn vddq vss
* Every pmos here is built from 0.5 um fingers at lref on vbp, so lref alone sets Iu and
* four fingers source 16 units. lref 13.65u gives 96.8 na against a target of 96.7 na at tt
* (trimdac-sizing, schematic).
.param lref=13.65u

* reference
xpr ref vbp vddq vddq sg13_hv_pmos w=48u l={lref} ng=96 ; 38 ua, worst 0.09 step from 50 ns on at slow_cold where 64 fingers left 0.26 (trimdac-settling)
xd ref ref vss vss sg13_hv_nmos w=48u l=2u ng=8 ; short so its gate adds little to ref, width puts code 16 within 0.18 step of the source at tt

* clamp rail
xcn vbn vss cap_cmim w=36u l=36u ; 1.9 pf holds vbn while a bit's sources are pulled up, msb change 0.05 step off at 50 ns without it, 0.005 with it (hand runs at tt)

* fixed source
xps1 iout vbp vddq vddq sg13_hv_pmos w=0.5u l={lref} ng=1 ; one finger of xpr
xps2 iout vbp vddq vddq sg13_hv_pmos w=0.5u l={lref} ng=1 ; as xps1
xps3 iout vbp vddq vddq sg13_hv_pmos w=0.5u l={lref} ng=1 ; as xps1
xps4 iout vbp vddq vddq sg13_hv_pmos w=0.5u l={lref} ng=1 ; as xps1

* bit 0
xs0_1 iout ref s0 vss sg13_hv_nmos w=1u l=16u ng=1 ; 16 um2, dnl 0.23 step worst of 20 mismatch samples at slow_cold (hand run)
xw0 s0 t0 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ; 1u a unit keeps the drop equal in every bit, dnl 0.001 step at slow_cold
xc0 s0 t0 vbn vbn sg13_hv_pmos w=1u l=0.45u ng=1 ; pulls the off sources to vbn within a few ns, 1u a unit like the switch

* bit 1
xs1_1 iout ref s1 vss sg13_hv_nmos w=1u l=16u ng=1 ; unit
xs1_2 iout ref s1 vss sg13_hv_nmos w=1u l=16u ng=1 ; unit
xw1 s1 t1 vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ; 1u a unit, as xw0
xc1 s1 t1 vbn vbn sg13_hv_pmos w=2u l=0.45u ng=1 ; as xc0

* bit 2
xs2_1 iout ref s2 vss sg13_hv_nmos w=1u l=16u ng=1 ; unit
xs2_2 iout ref s2 vss sg13_hv_nmos w=1u l=16u ng=1 ; unit
xs2_3 iout ref s2 vss sg13_hv_nmos w=1u l=16u ng=1 ; unit
xs2_4 iout ref s2 vss sg13_hv_nmos w=1u l=16u ng=1 ; unit
xw2 s2 t2 vss vss sg13_hv_nmos w=4u l=0.45u ng=1 ; 1u a unit, as xw0
xc2 s2 t2 vbn vbn sg13_hv_pmos w=4u l=0.45u ng=1 ; as xc0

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
xc3 s3 t3 vbn vbn sg13_hv_pmos w=8u l=0.45u ng=2 ; as xc0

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
xc4 s4 t4 vbn vbn sg13_hv_pmos w=16u l=0.45u ng=4 ; as xc0

* half step
xh iout ref sh vss sg13_hv_nmos w=1u l=32u ng=1 ; 0.497 step at tt, one device so no middle node is left to settle
xwh sh half vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ; as xw0
xch sh half vbn vbn sg13_hv_pmos w=1u l=0.45u ng=1 ; as xc0
.ends
