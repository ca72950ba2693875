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
window holds fewer than three periods of either VCO. With the first-cut sampler
in cells/ the held level falls about 0.5 V below cal_lo at tt, channel A runs
near 30 MHz, and the bench stops on its first window. This is what
`signoff sim signoff/bosc.toml offset --corner tt` gives for now.

Hand runs
---------

The figures in the table below come from hand runs at tt on the schematic, with
header and netlist written as signoff writes them, seeds 1 to 20, and one change
in the netlist: the sampler dummy at w = 10u instead of 26u, which brings the
pedestal near -26 mV. They show that the bench works, and are not the design's
offset. The VCO and follower were the first cuts under rework at the time.

=========================== ================ =======
Figure over 20 samples      Mean             Worst
=========================== ================ =======
residual_mv                 0.06 (sd 0.54)   0.95
untrimmed_signed_mv         -1.5 (sd 8.8)    23.1
half_step_mv                0.97
time a sample, one core     75 s             80 s
=========================== ================ =======

Eleven residuals are positive and nine negative. Seed 6 was run again after the
search moved to same-run differences, because its first run stopped on a 528 ppm
move of channel A under the earlier limit of 5e-4. The other 19 samples were run
with A's first frequency as the reference of the search, which differs from the
present code only in the counts of the search. The half step of 0.97 mV means a
trim step near 1.95 mV at the input with the VCO of the time, against 2.57 mV at
the hold node from trimdac-sizing. The difference has not been traced. The
input-to-hold gain of the stand-in sampler is one candidate.
