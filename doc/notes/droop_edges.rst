Sample clock edges and the hold
===============================

The sampler's second inverter turns the dummy on only after the switch gate has
passed its threshold, so the order of the two events must not depend on how fast
samp falls. `make droop-edges` writes two copies of the droop bench into
build/droop_edges/, with samp falling in 50 ps and in 300 ps instead of 100 ps, and
runs both beside the bench itself at fast_hot through sizing/droop_edges.toml.
DROOP_EDGES_RUN moves the run folder.

Results
-------

From `make -o all droop-edges DROOP_EDGES_RUN=build/opfix/droop_edges` at fast_hot,
with bosc_core from its extracted layout (7.5u sampler dummy), the 4u/0.8u follower
on its 2u/2u source and the other blocks as schematics. Every run reached its
operating points by dynamic gmin stepping. pedestal_mv is a magnitude, and the
held level lies below the input at every edge.

=======================  =========  =========  =========
Figure                   50 ps      100 ps     300 ps
=======================  =========  =========  =========
droop_mv                 0.418      0.462      0.459
droop_still_mv           0.067      0.048      0.063
droop_rail_fall_mv       0.035      0.078      0.034
droop_rail_full_fall_mv  0.418      0.462      0.459
pedestal_mv              66.31      66.60      69.07
pedestal_diff_mv         0.087      0.086      0.086
feedthrough_pct          10.46      10.46      10.49
forward_full_fall_mv     148.5      148.2      148.2
=======================  =========  =========  =========

The pedestal moves by 2.8 mV over a sixfold range of fall times, so the dummy
fires after the switch has opened at both extremes. It lies above the 60 mV design
target at every edge, as it does with the 100 ps edge alone (Hold droop on the
extracted core). The row hold_droop (1 mV) is met at every edge, the droop with the
rail still stays within the 0.5 mV target and the droop with a 100 mV fall during
hold within 1 mV. The three edges lie within 0.05 mV of each other, and the 100 ps
edge now gives the largest droop.

Earlier runs
------------

The first runs of this target, on the schematic core with the 8u/2u follower, gave
droop_mv of 1.649, 1.455 and 1.477 mV (pedestals 6.2 to 8.1 mV, forward_full_fall_mv
213 to 215 mV) and missed the row at every edge. Two changes since then act on
the droop. The follower is now 4u/0.8u, a fifth of the 8u/2u gate area, so the
settling tail that its gate-source capacitance pulls onto the floating hold node,
while vctl settles after the sampling edge and after the rail fall, is far smaller
(Hold droop on the extracted core). bosc_core is now simulated from its layout,
where the held level at 1.32 V sits about 67 mV below the input, so the 240 mV
fall of the rail leaves the switch's hold-side junction about 148 mV
forward-biased instead of 214 mV.
