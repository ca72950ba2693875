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

Checked with `make system-mismatch MISMATCH_SAMPLES=2 MISMATCH_CORNERS=tt` on the
schematic, with the cells that have the 8u sampler dummy. Each system run took
about 23 minutes with two running side by side, each offset sample about 3 minutes.

======  ===========  ============  ============  ==========  ==========
Sample  Conversions  Left (count)  Step counts   Code, whole  Code, offset
                                                 circuit      bench
======  ===========  ============  ============  ==========  ==========
1       7            1             59.5          23          25
2       7            0             58            22          22
======  ===========  ============  ============  ==========  ==========

At 200 ns a count is about three trim steps at tt (the offset bench's search moved
by about 6.9 counts a code over 4 us), so a code two steps from the offset bench's
is within the one count that the calibration may leave. The full
set of 3 samples at three corners has not been run.
