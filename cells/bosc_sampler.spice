* bosc_sampler
.subckt bosc_sampler in samp hold vddq vss

* switch gate driver
xp1 gate samp vddq vddq sg13_hv_pmos w=2u l=0.5u ng=1 ; slow opening edge returns the channel charge to in, pedestal spread over the rail 5 mv at 2u, 69 mv at 16u, tt (sampler_pedestal)
xn1 gate samp vss vss sg13_hv_nmos w=32u l=0.6u ng=4 ; holds the gate at vss in track, 1.17 ghz against 1.12 ghz at 8u, 1.08 v slow_cold (sampler_tracking)

* dummy driver, fires after the switch gate crosses mid-rail
xp2 dgate gate vddq vddq sg13_hv_pmos w=8u l=0.5u ng=2
xn2 dgate gate vss vss sg13_hv_nmos w=4u l=0.6u ng=2

* switch, drain on the hold side, well at in
xsw hold gate in in sg13_hv_pmos w=52u l=0.5u ng=4 ; 550 ohm at 1.08 v slow_cold (sampler_switch)

* dummy in its own well on hold
* It moves its whole oxide charge from vddq to 0, so it is far smaller than half the switch.
xdm hold dgate hold hold sg13_hv_pmos w=7.5u l=0.5u ng=1 ; pedestal -45 to -48 mv fast_hot on the extracted core, -62 to -66 at 8u (sampler-droop)

* hold capacitor
xch hold vss cap_cmim w=8.16u l=8.16u ; 100 ff
.ends
