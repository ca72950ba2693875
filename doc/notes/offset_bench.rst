Offset bench
============

The offset bench (`python3 -m model.offset`, a command bench) measures one mismatch
sample each time signoff runs it. It simulates bosc_afe on transistors with cal_lo
and cal_hi selected together, as the sequencer does during the search (Trim search
at mid-rail), and channel B at each trim code that the 4 us calibration visits,
and runs the sequencer's search from model/calibration.py on the frequencies. The
ring phases of the search come from a generator seeded with the sample's seed. The
picked code is then simulated once more with half as the search left it, as the
sequencer holds it from conversion 6 on, across the rail through cal_lo and once
more on both levels.

Each ngspice run holds one code and one state of half from its start. The rings
start from the rising edge of run at 1 ns, both samplers take the first level on
one falling edge of samp at 2 ns, and both VCO outputs after the down-shifters are
written out from the transient. The frequency of each channel is the mean over the
whole periods inside a 30 ns window, at least three periods. With the 4u/0.8u
follower channel A runs at about 140 MHz at 1.08 V at fast_hot, and 30 ns holds
four rising edges at that rate whatever the ring's phase. A later
level is tracked for 10 ns and sampled again. The window opens 22 ns after the
sampling edge for the first level of a run, 25 ns after a step of one gain step
(20 mV) and 30 ns after a larger step.

================= ====================== ===========================================
Run               Levels in order        Use
================= ====================== ===========================================
code 16, half low both levels            conversion 1, untrimmed offset
each later code   both levels            conversions 2 to 5
picked code and   1.10, 1.08, 1.22,      offset at 1.08, 1.20 and 1.32 V through
half              1.20, 1.30, 1.32       cal_lo, each with its local slope
picked code and   both levels            residual at the search's level
half
picked code, the  both levels            half step
other half
================= ====================== ===========================================

The local slope at a level is the mean of both channels' slopes over one gain step
to its partner: 1.10 V for 1.08 V, 1.22 V for 1.20 V and 1.30 V for 1.32 V. The
search's level, about 1.20 V, takes the slope at 1.20 V. Each offset is (f_b - f_a)
over the slope at its level, so it is referred to the mux input and includes the
pedestal difference. The partners take the large steps, so that 1.08, 1.20 and
1.32 V are reached by one gain step, and the run opens on a partner, because B's
trim current is still settling by a few tenths of a MHz 50 ns after the start.

Channel A sees the same circuit in every run, but B's ring moves it by a few
hundred ppm through the shared bias. The search therefore compares the two
channels of one run, counting B at A's first frequency plus the difference of
that run. A is compared in the runs on both levels, each one window that opens its
run: a move of more
than 2e-3 means that the mismatch draw changed, and the bench stops. A level
reached by a step still settles by about 0.1 %, so the run at the picked code is
not compared. a_moved_ppm gives the largest move of the sample.

Figures
-------

===================== ================================================================
Figure                Meaning
===================== ================================================================
offset_mv             largest magnitude of offset_low_mv, offset_mid_mv and
                      offset_high_mv (the row offset_trimmed)
offset_low_mv         (f_b - f_a) over the local slope at 1.08 V, picked code, half high
offset_mid_mv         the same at 1.20 V
offset_high_mv        the same at 1.32 V
offset_cal_mv         magnitude of residual_mv
residual_mv           the same on both levels, the search's own level
gain_mismatch_pct     B's frequency rise from 1.08 to 1.32 V less A's, in percent of
                      their mean, at the picked code and half
gain_mismatch_abs_pct magnitude of gain_mismatch_pct
offset_untrimmed_mv   magnitude of the offset at code 16 with half low, on both levels
untrimmed_signed_mv   signed untrimmed offset
trim_code             code chosen by the search
trim_half             half as the search left it: 0 after a tie, else 1
half_step_mv          change of the offset on both levels when half rises, at the chosen
                      code
kvco_mhz_per_v        local slope at 1.20 V
kvco_high_mhz_per_v   local slope at 1.32 V
f_a_mhz               channel A on both levels
a_moved_ppm           largest change of channel A between runs
===================== ================================================================

The untrimmed offset is referred to the slope at 1.20 V at the picked code. A positive offset means that channel B runs faster than channel A. Over the
samples the residual must centre on zero, because half turns the truncating search
into a rounding one.

A sample costs about 635 ns of transient in six runs. Each deck caps the step at
40 ps and sets reltol to 1e-3 (Step and tolerance).

Two cheaper settings were run earlier on the extracted core at tt, on samples 1 and
2 of the sign-off seeds (`signoff sim signoff/bosc.toml offset --corner tt --samples 2
-j 1`), with the kit's reltol of 1e-4 and against 185 s for sample 1 with a 20 ps
step. Neither is kept.

================== ============ =========================================================
Setting            Sample 1     Figures against the bench as it stands
================== ============ =========================================================
50 ps step         178 s        sample 1 offset_mv 0.90 against 0.40, kvco_mhz_per_v 792
                                against 718; sample 2 4.46 against 3.78 mV
20 ns window of    156 s        sample 2 offset_mv 5.14 against 3.78 and residual_mv 0.00
two periods                     against 1.21, at the same code 18
================== ============ =========================================================

The offset moves by more than a tenth of the row's 5 mV in both, so the 30 ns window
stays.

Step and tolerance
------------------

The figures are differences between the channels, which share every time step and
sample on one edge, so an error common to both cancels. The decks of three samples
from the clean-clone CI run at commit ea94076 were run again as `ngspice -b`, one
core each, with 5 ps steps at reltol 1e-4 as the reference. Errors of B - A against
that reference:

====================================== ================ ================
Run                                    20 ps, 1e-4      40 ps, 1e-3
====================================== ================ ================
tt sample 1, code 16, both levels      +0.026 MHz       +0.026 MHz
tt sample 15, code 12 with half,       +0.164 MHz       +0.060 MHz
both levels
tt sample 15, code 12 with half,       up to 0.156 MHz  up to 0.112 MHz
the six levels of the rail run
slow_cold sample 15, code 13,          +0.143 MHz       +0.013 MHz
both levels
slow_cold sample 15, code 12 with      +0.277 MHz       not run
half, both levels
slow_cold sample 15, code 13 with      not run          +0.007 MHz
half, both levels
====================================== ================ ================

0.1 MHz is about 0.25 mV at the input. In slow_cold sample 15 the 20 ps runs led the
search to code 12 with half, where B runs 0.44 MHz below A by the reference, and the
40 ps runs to code 13 without it, where B runs 0.03 MHz below. Channel A's own
frequency reads up to 0.6 % high at 40 ps and reltol 1e-3, which only scales the
slopes that refer the differences to the input. The run at code 16 of tt sample 1
took 16 s at 40 ps and reltol 1e-3 against 28 s at 20 ps and 1e-4, on an otherwise
idle core, and the bench's decks now use the former.

Failures
--------

The bench exits with 1 and writes one line on stderr (never starting with Error)
when ngspice fails, reports a failed analysis, writes no waveform, when a
window holds fewer than three periods of either VCO, or when the sequencer RTL in
Icarus, given the frequencies that the search measured, visits other codes or
picks another code or half than the search. The first-cut sampler held
the level about 0.5 V below cal_lo, so channel A ran near 30 MHz and the bench
stopped on its first window. The resized sampler removed that.

At slow_cold the operating point of 9 of 20 mismatch samples did not converge, and
ngspice fell back to a transient operating point, which model/spice.py rejects.
Seed 2 fails in the same way with the first-cut VCO and follower. The deck
therefore sets rshunt=1e12, a 1 Tohm shunt on every node, with which the operating
point of all nine converges (op runs of the code-16 deck at slow_cold for the nine
seeds).

A track time of 3 ns was tried to save time. The mux node and the switch's well
then had not settled after a large step: 1.22 V sampled after 1.08 V was held
8 mV above its settled level, and the local slope at 1.20 V came out 45 % high
(hand runs of the bench's deck with hold_a saved, tt, no mismatch). With 10 ns the
held level is within 0.4 mV of a 40 ns track at every level.

Results
-------

With the ring on its shared supply (VCO matching, Ring on a shared supply), the stop
devices on n3 and n5 and the stopped load, and the core redrawn with them, the bench
ran in the clean-clone CI run at commit 1377258 with the 40 ps step at reltol 1e-3,
20 fixed-seed samples at each corner, extracted core, the other blocks on the
schematic. Every sample ran, and no run needed the restart from a node set
(Operating points, Fix).

=========================== =============== =============== ===============
Figure                      tt, 20          slow_cold, 20   fast_hot, 20
=========================== =============== =============== ===============
offset_mv, worst            2.27            2.08            2.22
offset_low_mv               -2.27 to 1.59   -1.63 to 2.08   -1.72 to 2.22
offset_mid_mv               -1.13 to 0.96   -0.34 to 0.09   -1.66 to 1.37
offset_high_mv              -1.39 to 1.25   -1.60 to 0.58   -1.95 to 1.08
offset_cal_mv, worst        0.97            0.48            1.20
residual_mv, mean           -0.05           0.02            -0.15
trim_half low               4 of 20         7 of 20         4 of 20
gain_mismatch_pct           -1.18 to 1.11   -1.09 to 0.80   -1.48 to 0.94
gain_mismatch_pct, sigma    0.48            0.38            0.55
untrimmed_signed_mv, sigma  9.31            9.29            10.29
offset_untrimmed_mv, worst  21.0            24.9            19.6
trim_code                   10 to 24        11 to 27        9 to 22
half_step_mv                0.75 to 1.59    -0.23 to 1.38   1.49 to 1.59
kvco_mhz_per_v              396 to 423      379 to 412      383 to 396
kvco_high_mhz_per_v         387 to 417      365 to 393      400 to 414
f_a_mhz                     325 to 337      343 to 354      292 to 304
restarts                    0               0               0
=========================== =============== =============== ===============

The offset over the rail stays below its 3.5 mV target at every corner, and the
gain mismatch below 0.95 % sigma. The untrimmed sigma misses its 9.5 mV target at
fast_hot, with 10.29 mV (signoff/pending). The half step is the difference of two
runs on both levels, each off by up to about 0.25 mV (Step and tolerance), which is why
it reads below zero in one slow_cold sample, where the trim bench gives 0.50 mV.
The same seeds at the 20 ps step and reltol 1e-4, in the CI run at commit ea94076,
gave a worst offset of 2.07, 2.30 and 2.00 mV and a gain mismatch of 0.46, 0.48 and
0.52 % sigma.

Before the stopped ring's devices were added, the clean-clone CI run at commit
d3f4a5d lost 10 samples at tt and 10 at slow_cold on the operating point. The
samples that ran gave 3.58, 2.17 and 2.84 mV worst, 0.44, 0.40 and 0.46 % gain
sigma and 4.68, 5.98 and 5.90 mV untrimmed sigma at tt, slow_cold and fast_hot.
The devices change the order of the mismatch draws, so each seed draws another
sample than it did then.

The results with the earlier starved ring follow.

From `signoff sim signoff/bosc.toml offset --corner CORNER --samples 20` at
each corner, with the drawn core simulated from its extracted layout, the search
in the middle of the rail, the 4u/0.8u follower and the other blocks on the
schematic, 20 fixed-seed samples and the 30 ns window of at least three periods.
The tt run is the row offset_trimmed, from the clean-clone CI run at commit
40cb196. The slow_cold and fast_hot runs were made once outside CI
(build/lead/guard_CORNER, one core each).

=========================== =================== =================== ===================
Figure over 20 samples      tt                  slow_cold           fast_hot
=========================== =================== =================== ===================
offset_mv, worst            3.83 (3 above 3.5)  5.82 (1 above 5,    4.46 (2 above 3.5)
                                                3 above 3.5)
offset_low_mv               -2.90 to 3.78       -2.91 to 3.24       -3.27 to 1.59
offset_mid_mv               -1.78 to 0.46       -1.49 to 0.73       -1.97 to 0.85
offset_high_mv              -3.83 to 2.56       -5.82 to 3.93       -4.46 to 2.16
offset_cal_mv, worst        1.21                0.96                1.34
residual_mv, mean           -0.12               0.02                -0.04
trim_half low               2 of 20             7 of 20             4 of 20
gain_mismatch_pct           -3.11 to 2.07       -3.48 to 2.91       -2.26 to 1.37
gain_mismatch_pct, sigma    1.46                1.60                1.12
untrimmed_signed_mv, sigma  9.61                11.31               8.45
offset_untrimmed_mv, worst  20.6                21.1                23.5
trim_code                   7 to 21             7 to 25             8 to 19
half_step_mv                0.81 to 1.54        0.64 to 1.46        0.92 to 1.59
kvco_mhz_per_v              714 to 747          522 to 558          741 to 783
kvco_high_mhz_per_v         594 to 650          456 to 489          803 to 856
f_a_mhz                     299 to 321          363 to 381          208 to 229
=========================== =================== =================== ===================

The row is met at tt and fast_hot and missed at slow_cold by one sample, 5.82 mV at
1.32 V with a gain mismatch of -3.48 %.

With the 22 ns window of two periods the runs gave 5.03, 4.25 and 4.27 mV worst at
tt, slow_cold and fast_hot (tt from the clean-clone CI run at commit 5eac7fa). At
tt, sample 2, which gave the 5.03 mV, now ends at code 18 with half high instead of
half low and gives 3.78 mV. Three of the 20 slow_cold codes differ by one between
the two windows. In slow_cold sample 2 the search's fifth conversion at code 21 read 1483 against
1483 counts with the short window and 1482 against 1483 with the long one, so the
tie that kept 21 with half low became a lead of B that cleared the bit, and the
code became 20 with half high. Both windows open at the same time after the
sample, and the longer one reads channel A 0.04 % lower (370.48 against
370.63 MHz), so the VCOs still drift by that much after the sample. A count at
4 us is 0.47 mV there. The offset over the rail then moved
from -4.25 to -5.82 mV at 1.32 V, where the sample's gain mismatch adds about
4.3 mV to the residual at the search's level. The worst offsets lie at the ends of
the rail and grow with the gain mismatch, as expected once the residual at the
search's level is small. The gain mismatch misses 0.6 % sigma at every corner, and
the untrimmed sigma misses its 9.5 mV target at tt and slow_cold.

With the search on cal_lo and the 4u/1u follower, the same 20 samples at tt gave:

=========================== =================
Figure over 20 samples      tt, extracted core
=========================== =================
offset_mv, worst            8.13 (8 of 20 above 3.5, 1 above 5)
offset_low_mv               -1.73 to 1.49
offset_mid_mv               -4.04 to 2.31
offset_high_mv              -8.13 to 4.55
offset_cal_mv, worst        1.70
residual_mv, mean           -0.16
gain_mismatch_pct           -2.78 to 2.32
gain_mismatch_pct, sigma    1.37
untrimmed_signed_mv, sigma  9.09
offset_untrimmed_mv, worst  19.6
trim_code                   8 to 21
half_step_mv                0.76 to 1.18
kvco_mhz_per_v              758 to 791
kvco_high_mhz_per_v         536 to 582
f_a_mhz                     289 to 310
=========================== =================

There the worst offset lay at 1.32 V in every sample above 3 mV and grew nearly
linearly from cal_lo, as a gain error does.

Before the core was drawn, the same bench ran on the schematic with the follower
at 8u/2u, once as above, when the cell had already lost its ring wire loads, and
once as `python3 -m model.offset` on signoff's netlist with 2 fF put back on each
ring node and signoff's header for seeds 1 to 20.

=========================== ================= ================= =================
Figure over 20 samples      tt, no ring       tt, 2 fF ring     slow_cold, 2 fF
                            wire loads        wire loads        ring wire loads
=========================== ================= ================= =================
offset_mv, worst            12.12             9.83              8.68
offset_cal_mv, worst        1.83              1.52              1.24
gain_mismatch_pct, sigma    2.06              1.69              1.70
untrimmed_signed_mv, sigma  13.4              9.64              11.4
offset_untrimmed_mv, worst  26.1              20.1              23.5
trim_code                   4 to 25           7 to 23           5 to 27
half_step_mv                0.71 to 1.64      1.04 to 1.26      0.90 to 1.09
f_a_mhz                     480 to 506        261 to 278        274 to 289
=========================== ================= ================= =================

Without the wire loads the rings run near 490 MHz, are less starved and every
mismatch term grows. The slow_cold set is the first one with rshunt.
