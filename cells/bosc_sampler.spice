* bosc_sampler
.subckt bosc_sampler in samp hold vddq vss

* switch gate driver
xp1 gate samp vddq vddq sg13_hv_pmos w=16u l=0.5u ng=4 ; first cut from a hand estimate, no stage-delay sweep yet
xn1 gate samp vss vss sg13_hv_nmos w=8u l=0.6u ng=2 ; turn-on edge is not critical

* dummy driver, fires after the switch gate crosses mid-rail
xp2 dgate gate vddq vddq sg13_hv_pmos w=8u l=0.5u ng=2 ; drives the half-size dummy
xn2 dgate gate vss vss sg13_hv_nmos w=4u l=0.6u ng=2 ; falling dgate turns the dummy on

* switch, drain on the hold side, well at in
xsw hold gate in in sg13_hv_pmos w=52u l=0.5u ng=4 ; 550 ohm at 1.08 v slow_cold, 48 ff channel half (sampler_switch)

* dummy in its own well on hold
xdm hold dgate hold hold sg13_hv_pmos w=26u l=0.5u ng=2 ; half the switch width

* hold capacitor
xch hold vss cap_cmim w=8.16u l=8.16u ; 100 ff

* n-well to substrate of the switch and dummy, plus the hold route
xcwi in vss cparasitic c=8f ; switch well, about 90 um2
xcwh hold vss cparasitic c=10f ; dummy well and route to the follower
.ends
