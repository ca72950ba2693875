Trim search at mid-rail
=======================

The trim adds a current at channel B's itrim node, so it cancels an offset at one
level only. A gain difference between the channels leaves an offset that grows
with the distance from that level. With the search on cal_lo (1.12 V) the offset
bench's 20 samples at tt on the extracted core reached 8.13 mV at 1.32 V, with a
gain mismatch of 1.37 % sigma, while the residual at cal_lo stayed below 1.7 mV
(doc/notes/offset_bench.rst). The sizing attempts in doc/notes/vco_mismatch.rst did
not bring the gain mismatch to its 0.6 % target.

The search now balances the channels in the middle of the rail's range, so that
the gain error acts over at most 0.12 V on either side instead of 0.24 V. The
sequencer selects cal_lo and cal_hi together from reset. Each mux then settles
between the two levels through its two 48u gates, and both channels see the same
level within the ratio mismatch of their gates. Conversion 5 sets the last bit and
deselects cal_hi, conversion 6 records lo_a and lo_b and moves the mux to cal_hi,
and conversion 7 records hi_a and hi_b and selects the rail. The number of
conversions is unchanged, and the records are taken on unloaded levels.

=================== ===================================================================
Item                Value (make midlevel-sizing: tt, slow_cold, fast_hot)
=================== ===================================================================
level               1.199 V at every corner, with 1.12 and 1.28 V behind 50 ohm
current drawn       0.92 to 0.96 mA from the calibration levels, during the search only
cal_lo, cal_hi      1.166 to 1.167 V and 1.232 to 1.234 V while both are selected
one path            66 to 73 ohm from a calibration level to the mux node
=================== ===================================================================

The calibration levels must therefore deliver about 1 mA while the search runs.
Their own source resistance moves the level but not the channels against each
other. The gates' ratio mismatch (about 0.13 % of on resistance per gate, from the
kit's mismatch data for a 48u/0.6u device) moves one channel against the other by
about 0.04 mV, because the levels at the mux are only 66 mV apart.

Ties at 4 us
------------

At 4 us a trim step is about 6.5 counts at tt. Equal counts then put the balance
within about 0.15 step of the visited code. The earlier rule, in which ties
alternate and the first tie clears its bit, made the search end one code lower and
add half a step, so a sample with one tie was left half a step slow. Over the 20
samples at tt the residual then averaged -0.51 mV, where it should centre on zero.
With 4 us windows a tie now ends the search on the visited code with half low, so
the code stays on the balance. The 200 ns search of the test mode is described in
The 200 ns search.

Failed mid-level sources
------------------------

Two sources for the mid level were tried before the two gates, each as a divider
between cal_lo and cal_hi in its own cell, switched on only for the search, with a
fourth gate in each mux.

The first had 2 kohm resistors (1 kohm at the tap), no capacitor and a 12u gate.
In the offset bench the channels held the tap about 30 mV higher than 1.20 V
through cal_lo, and 4.6 mV apart (hold_a 1.2326 V, hold_b 1.2280 V 10 ns after the
sampling edge, tt, seed 1, a hand run of the bench's deck). While the sampling
switch opens, the mux node must take back the charge that the switch pushes out,
and through 1.3 kohm it could not, so each channel kept its own share as pedestal.

The second had 1 kohm resistors, 1.9 pF on the tap and a 24u gate. The offset
bench, whose channels sample on one clock, then agreed with cal_lo within 0.5 mV
in three samples. In the whole-circuit bench, with samp_b 4 ns after samp_a, the
search ended at code 10 instead of about 15 and left 2 counts between the channels
at 200 ns. A hand run of the offset deck with a 4 ns skew showed why: as channel
A's switch opened, its gate edge pushed about 90 fC into the mux node and the tap,
which rose by 36 mV and recovered with about 2 ns, so channel B held 8 mV high. The
same run through cal_lo gave 0.2 mV. The tap would have needed about 50 ohm, which
the two gates to the calibration sources give without a divider.

With the two gates, the 4 ns skew run gives -0.2 mV between the held levels and
1.3 mV between the channels' frequencies, against 0.4 mV without skew (tt, no
mismatch). Through cal_lo alone the same runs gave -0.2 mV, and 1.1 and 0.3 mV.
The frequencies there were read in a 22 ns window early in the run, while B's
control voltage was still settling from its later edge. A 200 ns count does not
see that difference (Residual at fast_hot with mismatch).
