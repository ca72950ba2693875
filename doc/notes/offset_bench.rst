Offset bench
============

The offset bench (`python3 -m model.offset`, a command bench) measures one mismatch
sample each time signoff runs it. It simulates bosc_afe on transistors with cal_lo
selected and channel B at each trim code that the 4 us calibration visits, and
runs the sequencer's search from model/calibration.py on the frequencies. The ring
phases of the search come from a generator seeded with the sample's seed.

Each ngspice run holds one code and one state of half from its start. The two
rings start from an initial condition, both samplers take cal_lo on one falling
edge of samp at 5 ns, and both VCO outputs after the down-shifters are written out
from the transient. The frequency of each channel is the mean over the whole
periods inside a 25 ns window that opens 35 ns after the sampling edge, so the
pedestal is included and the follower and VCO have settled. The run at code 16
with half low tracks again, samples cal_lo + 20 mV and measures a second window,
which gives the gain of both channels. Conversions 1 to 5 use half low, and the
chosen code is measured once more with half high, as the sequencer holds it from
conversion 6 on.

Channel A sees the same circuit in every run, but B's ring moves it by a few
hundred ppm through the shared bias. The search therefore compares the two
channels of one run, counting B at A's first frequency plus the difference of
that run. A move of A by more than 2e-3 means that the mismatch draw changed, and
the bench stops. a_moved_ppm gives the largest move of the sample.

Figures
-------

=================== ==================================================================
Figure              Meaning
=================== ==================================================================
offset_mv           magnitude of residual_mv (the row offset_trimmed)
residual_mv         (f_b - f_a) / gain at the chosen code with half high, in mV at the input
offset_untrimmed_mv magnitude of the same at code 16 with half low
untrimmed_signed_mv signed untrimmed offset
trim_code           code chosen by the search
half_step_mv        change of the input-referred offset when half rises, at the chosen code
kvco_mhz_per_v      mean gain of the two channels at cal_lo
f_a_mhz             channel A at cal_lo
a_moved_ppm         largest change of channel A between runs
=================== ==================================================================

A positive residual means that channel B runs faster than channel A. Over the
samples the residual must centre on zero, because half turns the truncating
search into a rounding one.

Failures
--------

The bench exits with 1 and writes one line on stderr (never starting with Error)
when ngspice fails, reports a failed analysis, writes no waveform, or when a
window holds fewer than three periods of either VCO. The first-cut sampler held
the level about 0.5 V below cal_lo, so channel A ran near 30 MHz and the bench
stopped on its first window. The resized sampler removed that.

Results
-------

From `signoff run signoff/bosc.toml` on the schematic, tt, seeds 1 to 20 (the
sign-off mismatch run), with the trim DAC after its settling fix.

=========================== ================ =======
Figure over 20 samples      Range            Worst
=========================== ================ =======
offset_mv                   0.08 to 1.67     1.67
residual_mv                 -1.67 to 0.85
offset_untrimmed_mv         0.33 to 33.3     33.3
trim_code                   2 to 25
half_step_mv                1.13 to 1.30
=========================== ================ =======

The same bench at slow_cold and fast_hot (`signoff sim`, 20 samples each) gave a
worst offset_mv of 1.37 and 1.46 mV and a worst untrimmed offset of 32.5 and
35.8 mV. At slow_cold the search reached codes 0 and 30, near the ends of the
+-34.5 mV range.

At tt, fifteen residuals are negative and five positive, with a mean of -0.45 mV. That
is inside half a step and one count at 4 us, but not centred, and the cause has
not been traced. A sample takes about 75 s on one core.
