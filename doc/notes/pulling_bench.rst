Pulling bench
=============

Two ring oscillators that couple into each other's nodes pull together, and inside
the lock range they run at exactly one frequency. The calibration and every later
count would then read a small difference between the channels as none. The pulling
bench (benches/pulling.sp) looks for this on bosc_core with both rings running near
1.20 V. On the schematic the rings share no coupling capacitance, so the bench must
read no lock there. It becomes meaningful once bosc_core is simulated from its
extracted layout.

Bench
-----

Both inputs of bosc_core are driven through 5 ohm, in_a and in_b directly, with
both samplers in track. The followers, the bias, the trim DAC on itrim_b at code 16
with half low, and both down-shifters are the loads. One transient of 670 ns holds
nine input pairs in turn.

=====  ===========  ===========  ===========================================
Point  in_a         in_b - in_a  Window
=====  ===========  ===========  ===========================================
0      1.195 V      0            78 to 106 ns, 77 ns after the rings start
1      1.200 V      -5 mV        150 to 178 ns
2      1.200 V      -2.5 mV      220 to 248 ns
3      1.200 V      -1.25 mV     290 to 318 ns
4      1.200 V      0            360 to 388 ns
5      1.200 V      +1.25 mV     430 to 458 ns
6      1.200 V      +2.5 mV      500 to 528 ns
7      1.200 V      +5 mV        570 to 598 ns
8      1.205 V      0            640 to 668 ns
=====  ===========  ===========  ===========================================

Each frequency is the number of whole periods of osc in its window over the time
between the first and the last rising crossing of VDDQ/2, both interpolated. With
a fixed 10 ps step the two channels repeat to within 6 ppm from window to window,
well below the 100 ppm (0.01 %) that the lock test uses.

=================  ===========================================================
Figure             Meaning
=================  ===========================================================
lock_mv            largest input difference of points 1 to 7 at which the two
                   frequencies lie within 0.01 % of each other, 0 if none
split_error_pct    worst deviation of f_b - f_a from slope x difference, after
                   the difference of point 4 is removed, in % of slope x difference
kvco_mhz_per_v     slope, the mean of both channels from point 0 to point 8
split_0_ppm        (f_b - f_a) / f_a at point 4, mostly the trim DAC at code 16
f_a_mhz            channel A at point 4
=================  ===========================================================

lock_mv is held to at most 1.25 mV (half a trim step) by the row pulling_lock in
signoff/bosc.toml. Note that an offset between the channels within 0.01 % of minus
one of the test differences also reads as lock. split_error_pct tells the two
apart, because a coincidence leaves the split on its line while a lock pulls it
far off.

Failures met while bringing it up
---------------------------------

.. list-table::
   :header-rows: 1

   * - Failure
     - Cause
     - Fix
   * - With ngspice's own step control (maximum step 50 ps) the two channels read
       -0.006 MHz apart at 0 mV and -0.06 MHz at -1.25 mV, where about +0.26 and
       -0.49 MHz were due, and channel A moved by 0.1 % between runs of one input.
     - The two rings share every time point. Where their edges fall relative to
       each other sets the step, and with it each ring's integration error, so the
       simulator itself couples the rings by phase, as injection does. With a fixed
       20 ps step the difference at 0 mV decayed from 0.45 MHz to within
       +-0.03 MHz in the first 50 ns.
     - A fixed 10 ps step. The difference at 0 mV then stays at 0.245 to 0.247 MHz
       over 500 ns, and +-1.25 mV give +0.771 and -0.776 MHz about it.
   * - A new sample for each pair, taken with the rings running, moved channel A by
       up to 0.07 MHz (about 0.06 mV) from one pair to the next at a fixed input.
     - The rings' ripple reaches hold through the follower and is frozen at the
       sampling edge.
     - Both samplers stay in track, and the inputs are driven directly.
   * - The split error read 3.6 % when the pairs came in the order 0, +1.25,
       -1.25, +2.5 and so on.
     - After a 10 mV step a channel settles to 0.5 % in about 37 ns and to 0.1 %
       in about 50 ns.
     - Pairs in rising order, so that each step is 1.25 or 2.5 mV on in_b, or
       5 mV on in_a for the slope, and windows that open 39 ns after each step.
   * - The first deck looped for 8 minutes, then read every difference as the
       same.
     - A loop counter named run was shadowed by the node run. compose reads
       "1.25 -1.25" as one difference, so the negative offsets came out as 0.
     - The counter is called point, and negative values are bracketed.

These runs were made on copies of the deck in a scratch folder at tt. The first
failure applies to any bench that compares the two channels within one transient
under step control.

Results
-------

From `signoff sim signoff/bosc.toml pulling -j 2` on the schematic:

=================  =========  =========  =========
Figure             tt         slow_cold  fast_hot
=================  =========  =========  =========
lock_mv            0          0          0
split_error_pct    0.49       0.39       1.46
kvco_mhz_per_v     598.0      475.6      724.1
split_0_ppm        513        -1276      4670
f_a_mhz            523.9      553.6      471.6
=================  =========  =========  =========

Each corner takes 2.5 to 3 minutes on one core. The split error that is left on the
schematic is the curvature of the VCO over
+-5 mV. At fast_hot the +5 mV point splits 1.6 % less than the -5 mV point,
because Kvco falls with the level.
