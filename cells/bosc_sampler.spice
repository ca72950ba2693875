* bosc_sampler
.subckt bosc_sampler in samp hold vddq vss

* switch gate driver
xp1 gate samp vddq vddq sg13_hv_pmos w=2u l=0.5u ng=1 ; slow opening edge returns the channel charge to in, pedestal spread over the rail 4 mv at 2u, 65 mv at 16u, tt (sampler_pedestal)
xn1 gate samp vss vss sg13_hv_nmos w=32u l=0.6u ng=4 ; holds the gate at vss in track, 1.17 ghz against 1.12 ghz at 8u, 1.08 v slow_cold (sampler_tracking)

* dummy driver, fires after the switch gate crosses mid-rail
xp2 dgate gate vddq vddq sg13_hv_pmos w=8u l=0.5u ng=2
xn2 dgate gate vss vss sg13_hv_nmos w=4u l=0.6u ng=2

* switch, drain on the hold side, well at in
xsw hold gate in in sg13_hv_pmos w=52u l=0.5u ng=4 ; 550 ohm at 1.08 v slow_cold (sampler_switch)

* dummy in its own well on hold
* It moves its whole oxide charge from vddq to 0, so it is far smaller than half the switch.
xdm hold dgate hold hold sg13_hv_pmos w=8u l=0.5u ng=1 ; pedestal -10 to -14 mv tt, 0 to +2 mv slow_cold, -31 to -40 mv fast_hot (sampler_pedestal)

* hold capacitor
xch hold vss cap_cmim w=8.16u l=8.16u ; 100 ff

* n-well to substrate of the switch and dummy, plus the hold route
xcwi in vss cparasitic c=8f ; switch well, about 90 um2
xcwh hold vss cparasitic c=10f ; dummy well and route to the follower
.ends
