* bosc_vco
.subckt bosc_vco vctl itrim osc run vbp vddq vss

* v-to-i
xvi itrim vctl src vss sg13_hv_nmos w=16u l=2u ng=4 ; 1.30 mv offset per sigma, 2.60 at 8u/1u; same w/l keeps gm r (vco-mismatch)
xrd src vss vss rppd w=2u l=140u b=0 ; 18 kohm, 38.7 us from hold at cal_lo, tt (trimdac-sizing); 1.16 mv per sigma, 2.43 at 1u/70u (vco-mismatch)

* fixed current
* Three bias units take 30 ua of the 56 ua at tt, so xpd carries 26 ua at every corner
* (vco_vtoi). Their mismatch adds to the untrimmed offset.
xf1 itrim vbp vddq vddq sg13_hv_pmos w=4.3u l=4u ng=1 ; 0.78 mv per sigma, 1.56 at 2u/2u (vco-mismatch); 4.3u gives a 2u/2u unit's 10 ua (bias-sizing)
xf2 itrim vbp vddq vddq sg13_hv_pmos w=4.3u l=4u ng=1 ; as xf1
xf3 itrim vbp vddq vddq sg13_hv_pmos w=4.3u l=4u ng=1 ; as xf1

* starving mirrors
* Every starver keeps its 8u/2u or 4u/2u: more channel area on ps or ns shares charge into the
* ring node and the stage stops being current-limited (vco-mismatch trials E2, E3, F).
xpd itrim itrim vddq vddq sg13_hv_pmos w=8u l=2u ng=1 ; 13.8 mhz/ua from 20 to 30 ua at tt, 2u/1u gives 6.9 (vco_ring)
xpm nb itrim vddq vddq sg13_hv_pmos w=16u l=2u ng=2 ; twice xpd, 26 ua more, so xnd can be twice a starver
xnd nb nb vss vss sg13_hv_nmos w=8u l=2u ng=2 ; the largest gain term: 1.47 mv over the rail per sigma, 2.07 at 4u (vco-mismatch)

* ring
xps1 ps1 itrim vddq vddq sg13_hv_pmos w=8u l=2u ng=1
xpi1 n1 n5 ps1 vddq sg13_hv_pmos w=1u l=0.5u ng=1
xni1 n1 n5 ns1 vss sg13_hv_nmos w=0.5u l=0.6u ng=1
xns1 ns1 nb vss vss sg13_hv_nmos w=4u l=2u ng=1

xps2 ps2 itrim vddq vddq sg13_hv_pmos w=8u l=2u ng=1
xpi2 n2 n1 ps2 vddq sg13_hv_pmos w=1u l=0.5u ng=1
xni2 n2 n1 ns2 vss sg13_hv_nmos w=0.5u l=0.6u ng=1
xns2 ns2 nb vss vss sg13_hv_nmos w=4u l=2u ng=1

xps3 ps3 itrim vddq vddq sg13_hv_pmos w=8u l=2u ng=1
xpi3 n3 n2 ps3 vddq sg13_hv_pmos w=1u l=0.5u ng=1
xni3 n3 n2 ns3 vss sg13_hv_nmos w=0.5u l=0.6u ng=1
xns3 ns3 nb vss vss sg13_hv_nmos w=4u l=2u ng=1

xps4 ps4 itrim vddq vddq sg13_hv_pmos w=8u l=2u ng=1
xpi4 n4 n3 ps4 vddq sg13_hv_pmos w=1u l=0.5u ng=1
xni4 n4 n3 ns4 vss sg13_hv_nmos w=0.5u l=0.6u ng=1
xns4 ns4 nb vss vss sg13_hv_nmos w=4u l=2u ng=1

xps5 ps5 itrim vddq vddq sg13_hv_pmos w=8u l=2u ng=1
xpi5 n5 n4 ps5 vddq sg13_hv_pmos w=1u l=0.5u ng=1
xni5 n5 n4 ns5 vss sg13_hv_nmos w=0.5u l=0.6u ng=1
xns5 ns5 nb vss vss sg13_hv_nmos w=4u l=2u ng=1

* stop while run is low
* The ring then rests with n1 low, so the operating point is unique and the ring starts
* from the rising edge of run.
xrp run_b run vddq vddq sg13_hv_pmos w=1u l=0.5u ng=1
xrn run_b run vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1
xstop n1 run_b vss vss sg13_hv_nmos w=1u l=0.6u ng=1 ; sinks the starved stage current, a ring-sized load on n1

* output buffer
xpb buf n5 vddq vddq sg13_hv_pmos w=1u l=0.5u ng=1
xnb buf n5 vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1
xpo osc buf vddq vddq sg13_hv_pmos w=4u l=0.5u ng=2 ; 0.12 ns down-shifter edges at 406 mhz, slow_cold; 8u/4u drew 38 ua more (one-off vco_ring runs)
xno osc buf vss vss sg13_hv_nmos w=2u l=0.6u ng=1
.ends
