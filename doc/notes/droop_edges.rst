Sample clock edges and the hold
===============================

The sampler's second inverter turns the dummy on only after the switch gate has
passed its threshold, so the order of the two events must not depend on how fast
samp falls. `make droop-edges` writes two copies of the droop bench into
build/droop_edges/, with samp falling in 50 ps and in 300 ps instead of 100 ps, and
runs both beside the bench itself at fast_hot through sizing/droop_edges.toml.

Results
-------

From `make droop-edges` on the schematic at fast_hot, with the 7.5u sampler dummy.
The target ends in an error because the row hold_droop is missed.

=======================  =========  =========  =========
Figure                   50 ps      100 ps     300 ps
=======================  =========  =========  =========
droop_mv                 1.649      1.455      1.477
droop_still_mv           0.198      0.248      0.290
droop_rail_fall_mv       0.432      0.494      0.498
droop_rail_full_fall_mv  1.649      1.455      1.477
pedestal_mv              6.23       6.54       8.12
feedthrough_pct          7.96       7.99       8.09
forward_full_fall_mv     214.9      214.3      212.7
=======================  =========  =========  =========

The pedestal moves by 1.9 mV over a sixfold range of fall times and stays far below
60 mV, so the dummy fires after the switch has opened at both extremes. The droop
with the rail still stays within the 0.5 mV target and the droop with a 100 mV fall
during hold within 1 mV at every edge. The row hold_droop (1 mV) is missed at every
edge by the 240 mV fall of the rail during hold, which forward-biases the switch's
hold-side junction by about 0.21 V. The 50 ps edge is the worst case, 0.19 mV above
the 100 ps edge.

The same three edges with the 8u dummy, from copies of the bench run through
`signoff sim`, gave droop_mv of 1.283, 1.470 and 1.480 mV and pedestals of 29.0,
29.7 and 31.2 mV.
