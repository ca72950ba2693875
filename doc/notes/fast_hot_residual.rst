Residual at fast_hot with mismatch
==================================

The whole-circuit run with mismatch (Whole circuit with mismatch, Results) left
2 counts between the channels in samples 2 and 3 at fast_hot, and each of its
three codes lay 2 below the code that the offset bench picked for the same sample.
The cause is the time step of the system bench. With `tran 50p` the level that a
channel holds when it samples alone is off by up to 4 mV, and the error changes
from one frame to the next. With samp_b 4 ns after samp_a each channel samples
alone, so the two errors differ and enter the search and the records as an
offset. With both channels on one edge the errors are equal and cancel, which is
why the offset bench and a run without skew never showed them. With the step
capped at 20 ps the held difference is the same in every frame and equal to the
one-edge figure, and every sample leaves 1 count.

Runs
----

All figures are from fast_hot with bosc_core from its extracted layout and the
other blocks as schematics, seeds as in the recorded run.

Whole-circuit runs are copies of the deck that the recorded run wrote for the
sample (build/system_mismatch/spec/system/fast_hot_sample_N/run.sp and its
cells.spice), stopped at 2260 ns after the last calibration record, with hold_a,
hold_b, in_a, in_b, vctl_a, vctl_b, cal_lo, cal_hi and both VCO outputs written
out, and run as `ngspice -b run.sp`. Each took 8 to 9 minutes on one core. The
variants differ from the recorded deck only as listed.

Offset-deck runs are copies of offset_c16_h0_mid.sp from the recorded offset run
of sample 2 (code 16, half low, cal_lo and cal_hi selected), run the same way.
The five-frame variants sample five times, 60 ns apart with 20 ns of track, and
read hold_b - hold_a 30 ns after each edge of samp_a. The skewed variants drive
samp_a and samp_b from two sources through 50 ohm each, samp_b 4 ns late.

The time-step repair was then run through signoff on all three samples: a copy of
the system bench with `tran 20p 4520n` and a copy of sizing/system_mismatch.toml
that pointed at it, with `signoff sim build/fasthot/step/system_mismatch.toml
system --samples 3 --corner fast_hot -j 2 --out build/fasthot/step/run`. Each
sample took 22 to 23 minutes with two running beside other work. The system bench
itself now caps its step at 20 ps.

Candidates
----------

**Skew through the shared mux inputs.** As channel A's switch opens, in_a rises
by 16 mV and in_b, cal_lo and cal_hi by about 6 mV with both levels selected (29
to 33 mV and 11 to 12 mV with one level). All of them are back within 0.02 mV of
their earlier level 3.9 ns after the edge, before samp_b falls (whole circuit,
20 ps step, sample 2). A channel that samples alone holds about 5 mV lower
(8.6 mV through cal_lo alone) than when both sample on one edge, but both
channels move alike. With a 20 ps step the five-frame runs give:

=================== ============== ==============
Held difference     One edge       samp_b 4 ns late
=================== ============== ==============
both levels         -1.08 mV       -1.10 mV
                    (0.07 spread)  (0.14 spread)
cal_lo alone        -1.08 mV       -1.02 mV
                    (0.02 spread)  (0.72 spread)
=================== ============== ==============

**Trim DAC settling.** In the whole-circuit run without skew the frequency
difference at codes 16, 24, 20, 18 and 17 lies within 0.33 MHz (0.15 step) of a
line of 2.22 MHz per code. Within a 200 ns window B slows against A by 0 to
0.7 MHz, after a rise of the code as after a fall. The offset deck, which holds
its code from the start, drifts alike (-0.20 MHz over 26 to 76 ns, -0.46 MHz over
176 to 226 ns), so the code change at done leaves no visible error.

**Quantisation and the tie rule.** Near the balance two free-running rings give
equal counts in about two windows of three, and the first tie clears its bit. A
calculation of the sequencer's search with uniform, independent ring phases and
0.46 count per step gives a final code 0.6 below the balance on average (0.9 at
tt, 0.33 count per step). Sample 2 shows it: with the 20 ps step the first
conversion ties at code 16, where B is 0.1 step slow, and clears bit 4, so the
search ends at 15 with half high against the offset bench's 16 with half low. This
alone costs less than a count.

**Source resistance of the calibration levels.** The levels recover within 3 ns
of each edge (above), so at 4 ns neither the 50 ohm sources nor the two mux paths
leave a mark on channel B.

**Offset bench windows against a 200 ns count.** From the offset deck at code 16,
one edge, the 22 ns window gives +0.07 MHz and the 200 ns window -0.41 MHz, a
difference of 0.2 step. With samp_b 4 ns late the 22 ns window gives +2.23 MHz and
the 200 ns window -0.45 MHz, because B's control voltage is still settling from
its later edge (vctl_b - vctl_a is +5.9 mV 10 ns into the run, against -1.4 mV on
one edge). This early-window reading, not a held level, is what made B look 0.9 mV
faster in the skewed hand run at tt (Whole circuit with mismatch). A 200 ns count
does not see it.

**Time step.** Five-frame runs of the offset deck with samp_b 4 ns late, both
levels:

=========== ========= ============================ ===========
Step cap    reltol    Held difference, 5 frames    Spread
=========== ========= ============================ ===========
20 ps       1e-4      -1.18 to -1.04 mV            0.14 mV
20 ps       1e-3      -1.15 to -1.06 mV            0.09 mV
50 ps       1e-3      -1.80 to -0.21 mV            1.59 mV
50 ps       1e-4      -5.41 to -0.40 mV            5.02 mV
=========== ========= ============================ ===========

Through cal_lo alone, 50 ps and reltol 1e-3 gave -2.27 to -1.12 mV. The step cap
sets the error, and reltol does not.

Whole circuit, sample 2
-----------------------

Held difference 20 ns after samp_b and the code of each calibration frame:

========== ============================ ============================ ============================
Frame      50 ps, samp_b 4 ns late      50 ps, one edge              20 ps, samp_b 4 ns late
           (the recorded deck)
========== ============================ ============================ ============================
1          16, -0.32 mV, tie            16, -1.08 mV                 16, -1.09 mV, tie
2          8, -1.60 mV                  24, -1.22 mV                 8, -1.12 mV
3          12, -1.13 mV                 20, -0.88 mV                 12, -0.90 mV
4          14, +2.11 mV, tie            18, -0.95 mV, tie            14, -1.04 mV
5          15, +2.30 mV, tie            17, -1.13 mV                 15, -1.03 mV, tie
6 (lo)     -4.89 mV, 32 and 31          -1.22 mV, 34 and 33          -1.21 mV, 32 and 31
7 (hi)     -3.13 mV, 58 and 56          -1.29 mV, 58 and 59          -1.33 mV, 57 and 57
code left  14, half high                16, half high                15, half high
========== ============================ ============================ ============================

With the recorded deck the held difference swings by 3.9 mV across the search and
reaches -4.9 mV in the cal_lo record, where 1 count is about 6.7 mV. In frame 4 the
error raised B by 2.6 MHz, so the frame tied where it should have read B a count
slow. The tie in frame 5 was then the third, cleared bit 0, and the search ended
at 14 instead of 15. The records took a further -3.7 mV (cal_lo) and -1.8 mV
(cal_hi), so the cal_hi record read 2. The balance that each conversion of the
20 ps run implies (the code less the difference over 2.2 MHz per code) lies
between 15.9 and 16.2.

Sample 3 with the 20 ps step visits 16, 8, 12, 14 (tie, cleared) and 13, ends at
13 with half high, the offset bench's code, and records 32 and 31 at cal_lo and
56 and 56 at cal_hi. The held difference lies between -3.05 and -2.80 mV in the
search and at -2.95 and -3.43 mV in the records.

Results with the 20 ps step
---------------------------

From the 20 ps run above, against the recorded run (Whole circuit with mismatch)
and the offset bench's codes for the same samples:

======  =========================  =========================  ============
Sample  50 ps (recorded): code,    20 ps: code, cal_lo and    Code, offset
        cal_lo and cal_hi records  cal_hi records, left       bench
        (A and B), left
======  =========================  =========================  ============
1       12, 32 31, 58 57, 1        15, 33 33, 58 59, 1        14
2       14, 32 31, 58 56, 2        15, 32 31, 57 57, 1        16, half low
3       11, 32 31, 57 55, 2        13, 32 31, 56 56, 1        13
======  =========================  =========================  ============

Every sample leaves 1 count and 7 conversions, and the codes lie within one step
of the offset bench's, above it in one sample and below it in another.
step_counts moved from 72.5, 69.5 and 69.5 to 73, 71 and 71.

Repair
------

The runs support capping the system bench's step at 20 ps, as in the offset
bench's decks. The held difference then stays within 0.25 mV across the search
frames of a run, as with both channels on one edge. The step also reaches the function rows,
where 1 count at 1 us is about 1.3 mV. A run of 2260 ns took 9 minutes at 20 ps
against 8 at 50 ps. The tt and slow_cold samples were not run again.

The tie rule of that time pulled the 200 ns search low by about half a code. With
the 20 ps step it did not cost a count on these samples. The rule has since been
replaced (The 200 ns search).
