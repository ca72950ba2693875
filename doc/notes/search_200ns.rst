The 200 ns search
=================

With test_fast high the start-up search counts over 200 ns windows, in which a
count is 4 to 5.5 trim steps. The search could leave B more than a count from A,
and its two-point records up to 3 counts apart, against the 1 count of the
calibration row.

Cause
-----

Each channel's count carried its own phase quantisation, so count_b less count_a
was the frequency difference plus two errors of up to one count each. Equal
counts then occurred up to 2 counts (about 9 steps at tt) from the balance, and a
difference of one count could have either sign. The first tie cleared its bit
whichever way the balance lay, and a coarse bit decided wrongly is out of reach of
the finer ones: bit 3 alone is 8 steps, 1.7 counts at tt. The records, one
conversion each, added both channels' quantisation once more.

The whole-circuit bench met the row, because it runs matched channels at one
start timing, and make system-mismatch ran three samples a corner, each at that
timing. A calculation with independent ring phases had given the tie rule's mean
bias (about 0.6 to 0.9 code low) but not its spread.

Bench
-----

The model bench runs the sequencer RTL (model/release_harness.sv) around two
rings whose frequencies come from the model terms of the corner. Both rings are
stopped in reset, start together at its release and keep their phase when the
code or the level moves. B carries one of 29 untrimmed offsets from -15 to +15
trim steps, and the first start comes 100 to 1090 ns after the release in 10 ns
steps, later ones 8 clk cycles after each done: 2900 cases a corner. The rows
cal_sweep_records and cal_sweep_left hold the worst record difference and the
worst frequency difference that the search leaves, in counts of a 200 ns window,
to 1 count at every corner.

Fix
---

While cal_done is low, counter B takes its window from counter A's synchronised
enable (a two-flop synchroniser in B's domain, as for the enable from clk), so B
counts over the same whole periods of A as counter A. Only B's phase then
quantises the difference: counts that differ give the sign of B less A, and equal
counts put B within one count of A. The first tie ends the bit search at the
visited code with trim_half low, at either window length. At 4 us that is what the
earlier rule gave, because every later trial was several counts faster. In test
mode each later search conversion whose counts still differ moves the code one
step against the difference, which narrows the one-count band where a tie can
leave B. After cal_done each channel counts over its own window again, so the
quantisation of the conversions that the estimator uses stays independent.

With the tie alone ending the search, B stayed within 0.98 count of A, but in 2 of
the 2900 cases at tt (model terms of the datasheet, a hand run of the harness)
B's offset moved B's frequency on cal_lo by 0.18 count more than in the middle of
the rail, so the cal_lo record read 2. The one-step moves took the worst
frequency difference to 0.66 count in the same hand run.

The routed logic then missed the hold row (hold_slack_ns -0.102 ns over both
corners). At fast the worst check was the removal of counter B's clear at its
upper stages (-0.053 ns), whose divided clock reaches them through count[0] after
a clear from the same VCO edge. The flow's repair had placed a delay cell on that
path in earlier runs, and the new placement did not get one. A kit delay cell
(sg13g2_dlygate4sd3_1) now sits on each counter's upper clear in the RTL under
SYNTHESIS. Kept from CTS on, it was removed by the floorplan's timing repair, so
flow/keep_clear_delay.tcl marks it dont_touch before the floorplan
(doc/notes/flow.rst).

Results
-------

Model bench, model fitted to the extracted core, signoff sim of a copy of
signoff/bosc.toml with patience 3 at each corner (the bench took 971 to 1225 s on
this machine):

=========== ======================== ========================
Corner      Records apart, worst     B less A left, worst
            (before, after)          (before, after), counts
=========== ======================== ========================
tt          3, 1                     1.70, 0.67
slow_cold   2, 1                     1.52, 0.63
fast_hot    2, 1                     1.11, 0.70
=========== ======================== ========================

Before the fix 163, 378 and 68 of the 2900 cases left records 2 or 3 counts apart,
and the mean of B less A was -0.24, -0.28 and -0.20 count. After it no case leaves
more than 1 count, and the mean is within 0.014 count of zero at every corner.

The whole-circuit bench at tt (signoff sim of the same copy of signoff/bosc.toml,
extracted core, 3410 s on this machine) takes 7 conversions, leaves code 15 with
records 59 and 58 at cal_lo and 73 and 73 at cal_hi, so cal_residual_counts is 1,
and gives step_counts 39.5 and iddq_ma 0.484. The rtl bench passes with the
search's rule written out again in its reference model, and with added cases at
200 ns: offsets of 7.7 and 12.4 steps of both signs with a count of five steps, each
held to less than one count, and scripted ties followed by differences. Two offset
samples at tt (signoff sim, samples 1 and 2) pick codes 13 and 18 with half high at
4 us, with the sequencer RTL agreeing with the Python search on every conversion.

In the clean-clone CI run at commit ea94076 the model bench gave the same sweep
figures, and the whole-circuit bench took 7 conversions at every corner and left
1, 0 and 0 counts between the records at tt, slow_cold and fast_hot, with codes 15,
17 and 14.
