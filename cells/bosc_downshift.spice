* bosc_downshift
.subckt bosc_downshift in out vdd vss
* the pmos sees only vdd of drive, so it is wide
* 0.31 ns rise at slow_cold, 450 mhz, duty 42 to 54 % (downshift-sizing, trial 1)
xp out in vdd vdd sg13_hv_pmos w=24u l=0.5u ng=4
* long enough to lift the trip point for the duty, 0.28 to 0.32 ns fall
xn out in vss vss sg13_hv_nmos w=1u l=1u ng=1
.ends
