Whole circuit with mismatch
===========================

The system bench in sign-off has identical channels, so its calibration balances
near code 16 and says little about a real offset. `make system-mismatch` runs the
same bench with fixed-seed mismatch samples at each corner through
sizing/system_mismatch.toml, which stays outside signoff/ because CI runs every
configuration there. The same configuration runs the offset bench on the same
samples. Sample n runs with seed n in both benches, and both decks instance
bosc_afe before any other device, so that a sample draws the same mismatch in both.
The codes below agree to within the calibration's resolution.

The system bench prints trim_code, the code that the calibration leaves (read from
the DAC inputs at the end of the run). The offset bench prints the code that its
4 us search picks. The target prints the two side by side from the run's
values.csv.

=========================  ==================================================
Variable                   Default
=========================  ==================================================
MISMATCH_SAMPLES           3 (signoff takes 0, or 2 and more)
MISMATCH_CORNERS           tt,slow_cold,fast_hot
MISMATCH_CORES             2
MISMATCH_RUN               build/system_mismatch
=========================  ==================================================

The rows of the configuration hold each sample to the sign-off limits of the whole
circuit (at most 7 conversions, at most 1 count left, at least 20 counts for the
100 mV step) and each code to 1 to 30, so that a search that ends at either end of
the range is flagged.

Results
-------

From `signoff sim sizing/system_mismatch.toml system offset --samples 3 --corner
tt,slow_cold,fast_hot -j 3`, the command that `make system-mismatch` runs, with
bosc_core from its extracted layout and the other blocks as schematics, the search
in the middle of the rail and the 4u/0.8u follower. Each system run took 20 to 27
minutes with three running beside other work.

=========  ======  ===========  ============  ===========  ==========  ============
Corner     Sample  Conversions  Left (count)  Step counts  Code, whole Code, offset
                                                           circuit     bench
=========  ======  ===========  ============  ===========  ==========  ============
tt         1       7            1             71.5         15          15
tt         2       7            1             68           17          18, half low
tt         3       7            1             71.5         14          14
slow_cold  1       7            0             53           15          16
slow_cold  2       7            0             53.5         19          21, half low
slow_cold  3       7            1             55.5         14          16, half low
fast_hot   1       7            1             72.5         12          14
fast_hot   2       7            2 (missed)    69.5         14          16, half low
fast_hot   3       7            2 (missed)    69.5         11          13
=========  ======  ===========  ============  ===========  ==========  ============

At 200 ns a count is about three trim steps at tt and two at fast_hot, so a code
one or two steps from the offset bench's is within the calibration's resolution.
At fast_hot, though, every code lies two below the offset bench's, and two of the
three samples leave 2 counts, against the 1 count of the cal_residual row. The
whole-circuit bench samples channel B 4 ns after channel A, while the offset bench
samples both on one edge. The cause was the bench's 50 ps step cap, with which a
channel that samples alone holds a level up to 4 mV off, differently in every
frame (Residual at fast_hot with mismatch). A hand run of the offset bench's deck
at tt with the same 4 ns skew had put B 0.9 mV faster than without it, but that
reading came from a 22 ns window early in the run, and over a 200 ns count the
skew moves the balance by only 0.04 MHz. The system bench now caps its step at
20 ps.

With the step capped at 20 ps, `make system-mismatch MISMATCH_CORNERS=tt,slow_cold
MISMATCH_CORES=6` (extracted core, offset bench with its 30 ns window) gave:

=========  ======  ===========  ============  ===========  ==========  ============
Corner     Sample  Conversions  Left (count)  Step counts  Code, whole Code, offset
                                                           circuit     bench
=========  ======  ===========  ============  ===========  ==========  ============
tt         1       7            1             71.5         14          15
tt         2       7            1             70           18          18
tt         3       7            1             72           14          14
slow_cold  1       7            1             53.5         15          16
slow_cold  2       7            1             52.5         19          20
slow_cold  3       7            1             54           14          16
=========  ======  ===========  ============  ===========  ==========  ============

The fast_hot samples with the 20 ps step are given in Residual at fast_hot with
mismatch: 7 conversions and 1 count left in every sample. Every sample at every
corner now meets the whole circuit's rows.

Ring on a shared supply
-----------------------

The target first stopped at once: the VCO sweep's make file, included after it,
set MISMATCH_CORNERS to a list with spaces and MISMATCH_RUN to its own folder, so
signoff sim was handed stray corner names. The sweep's variables are now
VCO_CORNERS and VCO_MISMATCH_RUN.

`make system-mismatch MISMATCH_CORES=5` was run once on the core redrawn with the
ring on its shared supply, the stop devices on n3 and n5 and the stopped load
(extracted core). It ran beside the clean-clone CI run, so the machine carried
about 13 simulations on 8 cores. Four of the nine whole-circuit runs, all three at
fast_hot and the third at slow_cold, had not finished within signoff's 25 minute
time-out and gave no figure. The offset bench finished all nine samples.

=========  ======  ===========  ============  ===========  ==========  ============
Corner     Sample  Conversions  Left (count)  Step counts  Code, whole Code, offset
                                                           circuit     bench
=========  ======  ===========  ============  ===========  ==========  ============
tt         1       7            1             39.5         14          13, half high
tt         2       7            0             39.5         18          18, half high
tt         3       7            0             39.5         18          18, half high
slow_cold  1       7            1             38           14          14
slow_cold  2       7            0             38.5         18          19, half high
slow_cold  3       time-out                                            19
fast_hot   1       time-out                                            12
fast_hot   2       time-out                                            18
fast_hot   3       time-out                                            17
=========  ======  ===========  ============  ===========  ==========  ============

Each whole-circuit code lies within one step of the offset bench's code, and every
run that finished meets the whole circuit's rows. The step counts of about 39
match the sign-off runs of the same bench without mismatch on the ring's shared
supply (39, 37.5 and 40 at tt, slow_cold and fast_hot in the clean-clone CI run at
commit d3f4a5d), against about 70 with the starved ring, and stay above the row's
20 counts.
