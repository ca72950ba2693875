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

* starved supply
* Every ring pmos source sits on vp, fed by five separate copies of xpd, so the frequency
* follows the header current and the ring devices enter only through vp. Separate instances
* average the kit's 3 nm length term, which the fingers of one device do not.
xpd itrim itrim vddq vddq sg13_hv_pmos w=8u l=2u ng=1 ; reference of the header copies, kept so the trim dac step stays (trimdac-sizing)
xph1 vp itrim vddq vddq sg13_hv_pmos w=8u l=2u ng=1 ; copy of xpd, five set f_mid at 286 mhz at tt; 0.05 % gain per sigma each (vco-mismatch)
xph2 vp itrim vddq vddq sg13_hv_pmos w=8u l=2u ng=1 ; as xph1
xph3 vp itrim vddq vddq sg13_hv_pmos w=8u l=2u ng=1 ; as xph1
xph4 vp itrim vddq vddq sg13_hv_pmos w=8u l=2u ng=1 ; as xph1
xph5 vp itrim vddq vddq sg13_hv_pmos w=8u l=2u ng=1 ; as xph1

* ring
* The pmos wells stay on vddq. Their body effect holds vp near 1.8 to 2.0 V and keeps the
* frequency close to linear in the header current (Kvco 321 mhz/v at 1.32 v, tt).
xpi1 n1 n5 vp vddq sg13_hv_pmos w=8u l=0.6u ng=1 ; 0.6u cuts the 3 nm length term of 0.5u by a sixth; 8u sets the node charge (vco-mismatch)
xni1 n1 n5 vss vss sg13_hv_nmos w=4u l=0.6u ng=1 ; half the pmos width
xpi2 n2 n1 vp vddq sg13_hv_pmos w=8u l=0.6u ng=1 ; as xpi1
xni2 n2 n1 vss vss sg13_hv_nmos w=4u l=0.6u ng=1 ; as xni1
xpi3 n3 n2 vp vddq sg13_hv_pmos w=8u l=0.6u ng=1 ; as xpi1
xni3 n3 n2 vss vss sg13_hv_nmos w=4u l=0.6u ng=1 ; as xni1
xpi4 n4 n3 vp vddq sg13_hv_pmos w=8u l=0.6u ng=1 ; as xpi1
xni4 n4 n3 vss vss sg13_hv_nmos w=4u l=0.6u ng=1 ; as xni1
xpi5 n5 n4 vp vddq sg13_hv_pmos w=8u l=0.6u ng=1 ; as xpi1
xni5 n5 n4 vss vss sg13_hv_nmos w=4u l=0.6u ng=1 ; as xni1

* stop while run is low
* The ring then rests with n1 low and the header current flowing through xpi1 and xstop,
* so vp stays within 20 mV of its running level and the operating point is unique.
xrp run_b run vddq vddq sg13_hv_pmos w=1u l=0.5u ng=1
xrn run_b run vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1
xstop n1 run_b vss vss sg13_hv_nmos w=1u l=0.6u ng=1 ; holds n1 below 0.35 v against the whole header current (vco-startup)
* n3 and n5 are low while stopped and their pmos are off, so these hold them against no current.
* With n1 alone held the ring keeps a loop of high gain through xpi1, and the operating point
* from zero fell back in 8 of 60 mismatch samples on the drawn core. Cut at three nodes, with
* the supplies held below, it fell back in 0 to 4 of 328 runs on three draws (operating points).
xstop3 n3 run_b vss vss sg13_hv_nmos w=1u l=0.6u ng=1 ; as xstop, 0.6 % lower f_mid for its drain on n3 (vco-startup)
xstop5 n5 run_b vss vss sg13_hv_nmos w=1u l=0.6u ng=1 ; as xstop3

* output buffer
* The buffer runs from its own supply vpb, because on vp its crowbar charge moved the gain
* by up to 0.7 % per sigma of one device (vco-mismatch). osc swings from 0 to vpb.
xpbh1 vpb itrim vddq vddq sg13_hv_pmos w=8u l=2u ng=1 ; two copies of xpd hold vpb at 1.9 to 2.3 v (vco-startup)
xpbh2 vpb itrim vddq vddq sg13_hv_pmos w=8u l=2u ng=1 ; as xpbh1
xdb vpb vss cap_cmim w=20u l=20u ; 600 ff carries the down-shifter's charge on each rising edge of osc
* While stopped the buffer draws nothing, so vpb would rest at vddq and fall for 50 ns after the
* start, and the gate charge of xpb that n5 sees would move the ring's period with it. xsw ties
* vpb to vp and xsl with xsd takes the current of both near the running level of vp, so the
* period holds from the first edge (vco-startup). All three are off while the ring runs.
xsw vpb run vp vddq sg13_hv_pmos w=4u l=0.5u ng=1 ; 1u left vpb 0.5 v above vp, 4u holds it 0.15 to 0.19 v above (vco-startup)
xsl vp run_b nl vss sg13_hv_nmos w=1u l=0.6u ng=1 ; switch of the stopped load
xsd nl nl vss vss sg13_hv_nmos w=1u l=1u ng=1 ; holds vp within 25 mv of its running level, 2u/1u pulled it 0.1 v low (vco-startup)
xpb buf n5 vpb vddq sg13_hv_pmos w=2u l=0.5u ng=1
xnb buf n5 vss vss sg13_hv_nmos w=3u l=0.6u ng=1 ; wider than xpb for a 51 to 58 % duty at vco (vco-mismatch)
xpo osc buf vpb vddq sg13_hv_pmos w=4u l=0.5u ng=2
xno osc buf vss vss sg13_hv_nmos w=2u l=0.6u ng=1
.ends
