Corner crossings
================

The three sign-off corners pair slow transistors with cold, low supplies and
worst-case passives, and fast transistors with hot, high supplies and best-case
passives. The specification's ranges allow other pairings, so each block's
shortest bench is run once at four crossings, outside CI.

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
sizing/corner_CROSSING.sp. Only the committed sizes of the sweeps are read. The
benches simulate bosc_core from its extracted layout and the other blocks as
schematics. The sweeps run on the schematics.

Results
-------

From `make -o all crossings CROSSINGS_RUN=build/opfix/crossings CROSSINGS_CORES=2`,
with the 7.5u sampler dummy and the 4u/0.8u follower on its 2u/2u source. Every
bench reached its operating point by Newton or by dynamic gmin stepping. Figures
that miss their row or design target are marked with an asterisk.

Mux and sampler, tracking bench:

==================  ===================  ======  ======  ======  ======
Figure              Row or target        ss_ch   ff_hl   ss_bcs  ff_wcs
==================  ===================  ======  ======  ======  ======
bw_ghz              >= 1 GHz (row)       1.318   1.646   1.429   1.549
bw_ghz              1.25 GHz (target)    1.318   1.646   1.429   1.549
==================  ===================  ======  ======  ======  ======

Sampler hold, droop bench (pedestal_mv is a magnitude, the held level lies below
the input):

=======================  ===================  ======  ======  ======  ======
Figure                   Row or target        ss_ch   ff_hl   ss_bcs  ff_wcs
=======================  ===================  ======  ======  ======  ======
droop_mv                 <= 1 mV (row)        0.035   0.546   0.067   0.515
droop_still_mv           <= 0.5 mV (target)   0.035   0.040   0.057   0.023
droop_rail_fall_mv       <= 1 mV (target)     0.003   0.084   0.026   0.073
droop_rail_full_fall_mv                       0.001   0.546   0.067   0.515
pedestal_mv              <= 60 mV (target)    47.18   52.78   41.17   45.57
pedestal_diff_mv         <= 2 mV (target)     0.034   0.087   0.049   0.062
feedthrough_pct          <= 5 % (target)      9.36*   10.54*  10.94*  9.10*
forward_full_fall_mv                          177.3   161.9   175.1   172.5
=======================  ===================  ======  ======  ======  ======

The row hold_droop is set at fast_hot only, where the same bench reads 0.462 mV
(Sample clock edges and the hold), and no crossing exceeds 1 mV. The largest droop
comes from the full fall of the rail during hold at the two hot crossings,
ff_hot_low being 0.08 mV above fast_hot. The feedthrough misses its 5 % budget at
every crossing, as it does at the sign-off corners on the extracted core.

VCO and follower, resolution bench:

==================  ===================  ======  ======  ======  ======
Figure              Row or target        ss_ch   ff_hl   ss_bcs  ff_wcs
==================  ===================  ======  ======  ======  ======
resolution_mv       <= 5 mV (row)        1.53    2.04    2.23    2.26
kvco_mhz_per_v      >= 250 (target)      652     491     448     442
f_mid_mhz           200 to 450 (target)  239     371     447     156*
f_low_mhz                                156     282     373     97
f_high_mhz                               326     435     505     233
core_iddq_ua                             406     516     552     342
==================  ===================  ======  ======  ======  ======

The passives set the extremes of the frequency, whatever the transistors do:
ss_passives_bcs runs highest and ff_passives_wcs lowest. f_mid falls 44 MHz below
the 200 to 450 MHz band at ff_passives_wcs and stays 3 MHz inside it at
ss_passives_bcs. The highest frequency of any run, 505 MHz at ss_passives_bcs and
1.32 V, lies above the 450 MHz at which the counters are timed and the
down-shifter is sized.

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
step_mv             2.0 to 3.0 mV        2.590   2.479   2.165   2.947
range_mv            31.2 to 46.8 mV      40.14   38.42   33.55   45.67
dnl_steps           <= 0.5               0.0003  0.0005  0.0011  0.0004
half_steps                               0.493   0.501   0.494   0.500
code16_steps                             -0.75   1.28    -0.86   1.38
==================  ===================  ======  ======  ======  ======

The step and range hold at every crossing. The passives set them: ss_passives_bcs
gives the smallest step (13 % below 2.5 mV) and ff_passives_wcs the largest (18 %
above). The DNL here has no mismatch. At code 16 the DAC is off balance by up to
1.38 steps (4.1 mV at the input), which adds to the untrimmed offset.

Ring on a shared supply
-----------------------

The resolution bench alone was run again at the four crossings once the ring moved
to its shared supply node (VCO matching, Ring on a shared supply), with the whole
core on the schematic, because the core had not yet been redrawn
(`signoff sim sizing/crossings.toml resolution --schematic -j 4 --corner
ss_cold_high,ff_hot_low,ss_passives_bcs,ff_passives_wcs`). The other benches and
sweeps were not rerun.

==================  ===================  ======  ======  ======  ======
Figure              Row or target        ss_ch   ff_hl   ss_bcs  ff_wcs
==================  ===================  ======  ======  ======  ======
resolution_mv       <= 5 mV (row)        2.93    3.19    2.85    3.26
kvco_mhz_per_v      >= 250 (target)      341     313     351     307
f_mid_mhz           200 to 450 (target)  277     318     373     239
f_low_mhz                                229     276     325     196
f_high_mhz                               319     356     416     277
core_iddq_ua                             388     470     538     340
==================  ===================  ======  ======  ======  ======

The frequency now follows the header current, which the passives still set, but
the spread is smaller and f_mid lies inside its band at every crossing. The
highest frequency, 416 MHz at ss_passives_bcs, is inside the 450 MHz at which the
counters are timed.

Redrawn core
------------

`make crossings` was run once more on the core redrawn with the ring on its shared
supply, the stop devices on n3 and n5 and the stopped load, with bosc_core from its
extracted layout and the other blocks as schematics (`make crossings
CROSSINGS_CORES=2`, which runs `signoff sim sizing/crossings.toml tracking droop
resolution` at the four crossings and the three sizing decks).

==================  ===================  ======  ======  ======  ======
Figure              Row or target        ss_ch   ff_hl   ss_bcs  ff_wcs
==================  ===================  ======  ======  ======  ======
resolution_mv       <= 5 mV (row)        2.46    2.62    2.31    2.68
kvco_mhz_per_v      >= 250 (target)      407     381     433     373
f_mid_mhz           200 to 450 (target)  298     350     406     259
f_low_mhz                                242     299     348     208
f_high_mhz                               349     397     459     305
bw_ghz              >= 1 GHz (row)       1.319   1.647   1.430   1.549
droop_mv            <= 1 mV (row)        0.046   0.458   0.025   0.462
trim step_mv        2.0 to 3.0 (target)  2.59    2.48    2.16    2.94
==================  ===================  ======  ======  ======  ======

Every row holds and f_mid lies inside its band at every crossing. The extracted
ring runs 7 to 21 % faster than the schematic did, as at tt (VCO band, Band of the
ring on a shared supply). The highest frequency, 459 MHz at 1.32 V and
ss_passives_bcs, is inside the 600 MHz at which the flow times the VCO clocks and
fills 1836 of the 4096 counts in 4 us, but it lies 2 % above the 450 MHz at which
the down-shifter sweep was run. That sweep, at 450 MHz, gives a duty of 42 to 54 %
and rise and fall times of 0.13 to 0.36 ns at the four crossings. The level
shifter's third trial switches within 3.0 ns at every crossing.

Changes since the first crossing runs
-------------------------------------

The first runs simulated the schematic core with its ring wire loads taken out,
the 8u/2u follower on a 4.3u/4u source and the 8u sampler dummy. The down-shifter
and level shifter figures are unchanged.

The bandwidth rose at every crossing, from 1.098 to 1.318 GHz at ss_cold_high,
so the 1.25 GHz target is now met at all four. The smaller follower gate on hold
gives most of it: the same runs with the 8u/2u follower put back in a copy of the
netlist read 1.174, 1.451, 1.258 and 1.378 GHz.

droop_mv fell from 1.710 to 0.546 mV at ff_hot_low and from 1.466 to 0.515 mV at
ff_passives_wcs, so the row is no longer missed at a crossing. The 4u/0.8u follower
has a fifth of the 8u/2u gate area, so the settling tail that its gate-source
capacitance pulls onto hold is far smaller. On the extracted core the held level
at 1.32 V sits 39 to 53 mV below the input, so the 240 mV fall leaves the
hold-side junction 162 to 177 mV forward-biased instead of 202 to 218 mV (Hold
droop on the extracted core). The feedthrough rose from 7.0 to 8.3 % to 9.1 to
10.9 % with the extracted hold net, which couples 3.1 fF to in.

f_mid fell by 170 to 220 MHz, from 456, 546, 634 and 335 MHz. Most of that is the
layout. The resolution run at ss_passives_bcs repeated on a copy of its netlist
with the schematic core in place of the extracted one reads f_mid 603 MHz and
f_high 655 MHz, against 447 and 505 MHz on the extracted core. The rest comes from
the shorter follower, which holds vctl lower (VCO band and the follower level).
Because the frequencies fell, the band is now missed below instead of above, at
ff_passives_wcs.

The trim step grew by 0.7 to 1.3 % after the VCO's matching devices were resized
and the DAC's unit current was retuned.

Failure met
-----------

The first crossing run of the droop bench did not finish at any crossing within its
time limit. Its loop counter was called run, and since the rings start from a node
of the same name, ngspice could not index starts[run] and the counter never
advanced. The counter has since been renamed.
