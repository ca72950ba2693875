* bosc_levelup
.subckt bosc_levelup in out out_b vdd vddq vss
* complement on vdd
xinvn in_b in vss vss sg13_hv_nmos w=1u l=0.45u ng=1
* gate sees vdd only, so the short l
xinvp in_b in vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1

* pull-downs, gates on vdd
* 4u: 1.0 ns rise and 3.0 ns fall at slow_cold, 1u never flips (levelup-sizing, slow_cold)
xpdn nx in vss vss sg13_hv_nmos w=4u l=0.45u ng=2
* matched to xpdn
xpdp px in_b vss vss sg13_hv_nmos w=4u l=0.45u ng=2

* cross-coupled pull-ups on vddq
* weak so that the pull-down wins at slow_cold, 1u/0.5u slows the fall to 3.8 ns
xpun nx px vddq vddq sg13_hv_pmos w=0.5u l=1u ng=1
* matched to xpun
xpup px nx vddq vddq sg13_hv_pmos w=0.5u l=1u ng=1

* Tip the latch towards out low while the supplies ramp, so that a transient
* operating point never leaves it balanced.
* 6 fF start bias, small against the 1 ns flip
xcn nx vddq cap_cmim w=2u l=2u
* 6 fF start bias, mirror of xcn
xcp px vss cap_cmim w=2u l=2u

* output buffers for the mux gate load
* drives the 100 fF mux gate load of the sweep
xbon out nx vss vss sg13_hv_nmos w=2u l=0.6u ng=1
* twice the nmos for equal edges
xbop out nx vddq vddq sg13_hv_pmos w=4u l=0.5u ng=2
* same as xbon
xbbn out_b px vss vss sg13_hv_nmos w=2u l=0.6u ng=1
* same as xbop
xbbp out_b px vddq vddq sg13_hv_pmos w=4u l=0.5u ng=2
.ends
