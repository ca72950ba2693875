Corner crossings
================

The three sign-off corners pair slow transistors with cold, low supplies and
worst-case passives, and fast transistors with hot, high supplies and best-case
passives. The specification's ranges allow other pairings, so each block's
shortest bench is run once at four crossings, on the schematic, outside CI.

================  =======  ===========  ======  =======  ========
Crossing          Process  Temperature  vdd     vddq     Passives
================  =======  ===========  ======  =======  ========
ss_cold_high      ss       -20 C        1.32 V  3.465 V  wcs
ff_hot_low        ff       105 C        1.08 V  3.135 V  bcs
ss_passives_bcs   ss       -20 C        1.08 V  3.135 V  bcs
ff_passives_wcs   ff       105 C        1.32 V  3.465 V  wcs
================  =======  ===========  ======  =======  ========

`make crossings` runs the tracking, droop and resolution benches through
sizing/crossings.toml, which adds these corners to the sign-off configuration, and
the down-shifter, level shifter and trim DAC sweeps with the corner headers
sizing/corner_CROSSING.sp. Only the committed sizes of the sweeps are read.

The figures below were taken with the cells as they stood after the ring and
sampler wire loads were taken out for the drawn core and the follower, V-to-I and
fixed-current devices were enlarged for matching, with the 8u sampler dummy.

Results
-------

Figures that miss their row or design target are marked with an asterisk.

Mux and sampler, tracking bench:

==================  ===================  ======  ======  ======  ======
Figure              Row or target        ss_ch   ff_hl   ss_bcs  ff_wcs
==================  ===================  ======  ======  ======  ======
bw_ghz              >= 1 GHz (row)       1.098   1.324   1.168   1.270
bw_ghz              1.25 GHz (target)    1.098*  1.324   1.168*  1.270
==================  ===================  ======  ======  ======  ======

Sampler hold, droop bench:

=======================  ===================  ======  ======  ======  ======
Figure                   Row or target        ss_ch   ff_hl   ss_bcs  ff_wcs
=======================  ===================  ======  ======  ======  ======
droop_mv                 <= 1 mV (row)        0.305   1.710*  0.416   1.466*
droop_still_mv           <= 0.5 mV (target)   0.129   0.536*  0.060   0.296
droop_rail_fall_mv       <= 1 mV (target)     0.251   0.622   0.056   0.520
droop_rail_full_fall_mv                       0.305   1.710   0.416   1.466
pedestal_mv              <= 60 mV (target)    10.98   18.79   2.27    14.13
feedthrough_pct          <= 5 % (target)      6.99*   8.27*   7.89*   7.08*
forward_full_fall_mv                          216.8   201.8   218.1   209.3
=======================  ===================  ======  ======  ======  ======

The row hold_droop is set at fast_hot only. The same copy of the bench read
droop_mv = 1.47 mV there (droop_rail_full_fall_mv, the 240 mV fall), so with these
cells the row is missed at fast_hot too. ff_hot_low is 0.24 mV worse than fast_hot,
and ff_passives_wcs reads the same. The largest droop always comes from the full fall of the rail
during hold, which forward-biases the switch's hold-side junction by about 0.2 V.

VCO and follower, resolution bench:

==================  ===================  ======  ======  ======  ======
Figure              Row or target        ss_ch   ff_hl   ss_bcs  ff_wcs
==================  ===================  ======  ======  ======  ======
resolution_mv       <= 5 mV (row)        1.63    2.92    2.78    1.31
kvco_mhz_per_v      >= 250 (target)      614     342     360     761
f_mid_mhz           200 to 450 (target)  456*    546*    634*    335
f_low_mhz                                322     487     574     205
f_high_mhz                                541     591     681     443
core_iddq_ua                             590     661     683     530
==================  ===================  ======  ======  ======  ======

The VCO runs above the 450 MHz band at three crossings. Note that the same cells
run near 524 MHz at tt at 1.20 V in the pulling bench, so the band is missed at the
sign-off corners as well, and the crossings add up to 110 MHz. The highest frequency
of any run, 681 MHz at ss_passives_bcs and 1.32 V, lies above the 450 MHz at which
the counters are timed and the down-shifter is sized.

Down-shifter, downshift_sweep (trial 1, driven at 450 MHz):

==================  ===================  ======  ======  ======  ======
Figure              Target               ss_ch   ff_hl   ss_bcs  ff_wcs
==================  ===================  ======  ======  ======  ======
rise_ns             <= 0.4 ns            0.157   0.162   0.279   0.126
fall_ns             <= 0.4 ns            0.268   0.338   0.249   0.356
duty_pct            30 to 70 %           50.1    51.4    42.2    54.2
==================  ===================  ======  ======  ======  ======

Level shifter, levelup_sweep (trial 3, 100 fF on each output), delays from the
input's mid-point to the output's:

==================  ======  ======  ======  ======
Delay (ns)          ss_ch   ff_hl   ss_bcs  ff_wcs
==================  ======  ======  ======  ======
out rising          0.63    0.78    1.00    0.57
out falling         2.04    2.61    2.92    2.17
out_b rising        0.94    1.12    1.74    0.78
out_b falling       1.70    2.24    2.15    1.93
==================  ======  ======  ======  ======

The level shifter switches at every crossing. Its slowest edge, 2.92 ns at
ss_passives_bcs, is within the 3.0 ns found at slow_cold by the sizing sweep.

Trim DAC, trimdac_sweep:

==================  ===================  ======  ======  ======  ======
Figure              Target               ss_ch   ff_hl   ss_bcs  ff_wcs
==================  ===================  ======  ======  ======  ======
step_mv             2.0 to 3.0 mV        2.571   2.453   2.150   2.910
range_mv            31.2 to 46.8 mV      39.85   38.03   33.32   45.11
dnl_steps           <= 0.5               0.0003  0.0005  0.0011  0.0004
half_steps                               0.493   0.501   0.494   0.500
code16_steps                             -0.75   1.28    -0.86   1.37
==================  ===================  ======  ======  ======  ======

The step and range hold at every crossing. The passives set them: ss_passives_bcs
gives the smallest step (14 % below 2.5 mV) and ff_passives_wcs the largest (16 %
above). The DNL here has no mismatch. At code 16 the DAC is off balance by up to
1.37 steps (3.4 mV at the input), which adds to the untrimmed offset.

Failure met
-----------

The first crossing run of the droop bench did not finish at any crossing within its
time limit. Its loop counter was called run, and since the rings start from a node
of the same name, ngspice could not index starts[run] and the counter never
advanced. The counter has since been renamed. The droop figures above come from a
copy of the bench with the same rename, which equals the present bench, run by
`signoff sim` on a configuration that includes sizing/crossings.toml and lists the
copy as a bench.
