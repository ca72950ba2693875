Autocovariance and PSD estimator
================================

The estimator (the Python package estimator/) turns the channels' count pairs into
the rail's autocovariance and spectrum. Each count file holds the pairs taken at
one skew, with channel B sampling the skew after channel A. Counts become volts
through each channel's two-point records and curvature term. The cross-covariance
of the two channels' volts is formed in bins of A's sample time within the noise
cycle, which gives C(t, tau) at tau equal to the skew. A set of files at several
skews gives C over lag, and its time average gives the line spectrum of the noise
cycle.

Count files
-----------

A count file is ASCII text. Lines 1 to 11 hold one key and one number each, in
exactly this order. Line 12 is the column line ``time_s count_a count_b``, and
every later line holds one sample.

=========== ======================================================================
Key         Value
=========== ======================================================================
window_s    conversion window (s), above zero
period_s    period of the noise cycle (s), above zero
skew_s      delay of B's sampling instant after A's (s), 0 <= skew_s < period_s
cal_lo_v    lower calibration level (V), 1.12 in the product
cal_hi_v    upper calibration level (V), above cal_lo_v, 1.28 in the product
lo_a, hi_a  channel A's records at cal_lo_v and cal_hi_v (counts), hi_a > lo_a >= 0
lo_b, hi_b  the same for channel B
curvature_a channel A's curvature term (counts per V^2)
curvature_b the same for channel B
=========== ======================================================================

A sample line holds the time of A's sampling instant within the noise cycle
(s, 0 <= time_s < period_s) and the two counts as whole numbers from 0 to 4095.
Numbers are written in decimal or exponent notation. Every line, the last one
included, ends with a line feed, so a file cut short inside a line is caught.

The reader stops with a message that names the file and the line for an empty
file, a missing, misspelled or misplaced key, a value that is not a number or
breaks its rule above, a wrong column line, a header with no samples, a sample
line with a missing or extra column, a count that is not a whole number, and a
sample time outside the cycle. A count that lies beyond the turning point of its
channel's transfer stops the conversion with the line of that count.

Conversion
----------

A channel's count against its input level is

   c(v) = lo + s (v - cal_lo_v) + k2 (v - cal_lo_v) (v - cal_hi_v)

with s = (hi - lo) / (cal_hi_v - cal_lo_v) and k2 the file's curvature term. This
is the one quadratic with second-order term k2 through both records, so it is the
model's f0 + K1 (v - v0) + K2 (v - v0)^2 times the window, whatever the reference
level v0. With k2 = 0 it is the straight line through the records. The conversion
takes the root on the rising side of the curve. A curvature that makes the
transfer fall anywhere between the two calibration levels is rejected when the
file is read.

The VCO's curvature term is referred to the held level. Referred to the rail it
is multiplied by the square of the sampler's gain, and the psd bench writes
K2 x sampler_gain^2 x window_s.

Estimates
---------

Each channel's mean over its whole file is removed before the products are
formed. A per-bin mean would also remove any part of the rail's waveform that is
locked to the noise cycle, and that part is supply noise the sensor has to report
(the psd bench's square wave is nothing else). The file mean still removes both
channels' offsets and the constant error of the two-point lines.

C(t, tau) in a bin is the mean of the products of A's and B's deviations over the
pairs whose A instant falls in that bin. The bins divide the noise cycle into
equal parts. Each channel's own noise (kT/C, quantisation) is independent of the
other channel, so it adds to neither the mean product nor C(t, tau). It only adds
spread. C(tau) is the mean of C(t, tau) over the bins, every bin weighted alike,
and a bin with no pairs is an error. Files in one set must share the period and
may not repeat a skew.

The binning matters only for a cyclostationary rail. A stationary one has an
autocovariance that is even in lag and independent of t, so it cannot show
which channel sampled first.

Spectrum
--------

The spectrum is built from C(tau) at the lags 0, T/M, 2T/M and so on up to T/2,
where T is period_s and M is even. C(tau) is even in lag, so these lags fix it
over a whole cycle. The lag sequence is extended evenly over the cycle and
transformed without a taper, because lines locked to the cycle fall exactly on
the bins. The result is a one-sided line spectrum in V^2 per line at n/T for n
from 0 to M/2. Dividing by the line spacing 1/T gives V^2/Hz. For a process
that stays correlated for longer than T/2 the rectangular lag window smears the
spectrum, and it can give small negative lines.

Known-answer tests
------------------

tests/test_estimator.py makes integer counts from known volt sequences, at
seeded sample times, through two channel transfers with unequal offset, gain and
curvature. Each channel adds its own Gaussian noise and a uniform random VCO
phase. Every statistical check allows five standard errors. Each standard error
is worked out from the pairs in each bin and the known process's variance of one
product in that bin (by quadrature over the bin for the deterministic rails),
plus a bound on the error that the two removed means leave.

============================= ================================================ ===========================
Case                          Known answer                                     Checked
============================= ================================================ ===========================
white noise, 10 mV, own 5 mV  C = sigma^2 at zero lag, zero at 8 other lags;   each lag, each line
                              flat spectrum of 2 sigma^2 / M a line
first-order low-pass, 4 ns    C = sigma^2 exp(-tau / 4 ns) at 9 lags           each lag
square wave, +-20 mV          odd lines 8 A^2 / (pi n)^2 with the lines that   lines 1 to 10
                              fold onto them, even lines zero
sawtooth, +-20 mV             C(t, tau) = x(t) x(t + tau) averaged over a bin  16 bins, skew of 3 bins
noise in the first half of    C(t, tau) = sigma^2 exp(-tau / 8 ns) where both  16 bins, skew of 3 bins
the cycle, 10 mV              instants lie in that half, else zero
============================= ================================================ ===========================

The conversion's known answers use records of 784 and 896 counts and a curvature
of -500 counts per V^2. 843.2 counts must give exactly 1.20 V and 908.2 counts
1.30 V. The straight line and a curvature of the wrong sign put 843.2 counts
4.6 and 9.1 mV away. tests/cases/estimator_*.counts hold a valid file and one
garbled file for each fault that the reader catches, each test asserting the
file name and the line.

Planted bugs
------------

tests/test_estimator_faults.py copies estimator/, tests/test_estimator.py and
the estimator's cases to a temporary folder, checks that the copy passes, and
then applies each patch in tests/estimator_faults/ to its own copy and runs the
known answers there in a second pytest process.

==================== ================================================ ===========================================
Patch                Bug                                              Known answers that fail
==================== ================================================ ===========================================
swapped_order        pairs binned by B's instant, as if B sampled     sawtooth and half-cycle noise only
                     first
halved_variance      each bin's sum divided by twice its pairs        white noise, its spectrum, low-pass, square
                                                                      wave, sawtooth, half-cycle noise
==================== ================================================ ===========================================

With the swapped order every stationary answer still passes.

psd bench
---------

`python3 -m estimator.psd_bench` is a command bench. It fits the model at the
corner with model.fit (block decks through signoff's header and netlist, in
fit/ under the run folder), then converts a 32 MHz square wave on the rail,
1.20 V +- 20 mV with linear edges of 300 ps, through model.chain. The noise cycle
is one period of the square wave (31.25 ns).

============================== =====================================================
Setting                        Value
============================== =====================================================
skews                          0 to 15.625 ns in 33 steps of 0.488 ns (M = 64,
                               lines up to 1.024 GHz)
sample times                   8000 a skew, uniform in the cycle from the run's seed
window                         1 us, records from model.chain.two_point_records
bins                           128
trim code, mismatch            code 16 with half high, no offset or gain mismatch
============================== =====================================================

The counts are written as 33 count files in the run folder and read back. The
expected line of harmonic n is the trapezoid wave's (4 A / (pi n))^2 / 2 times
sinc^2(pi n t_edge / T). With 64 lag steps the first line that folds onto the
9th is the 55th, about 20 dB below it.

=================== ==================================================================
Figure              Meaning
=================== ==================================================================
harmonic_error_db   largest magnitude over the 3rd, 5th, 7th and 9th lines of the
                    recovered level against the expected level, absolute (the row
                    psd_harmonics)
harmonic_N_db       signed error of line N
fundamental_db      signed error of the fundamental
relative_error_db   largest magnitude of the same errors taken relative to the
                    fundamental
even_dbc            largest magnitude of lines 2 to 10 against the fundamental
=================== ==================================================================

The figure is absolute, because the sensor reports the rail's spectrum in volts.
A gain error that is common to every line therefore counts in it and drops out of
relative_error_db.

Results
-------

From `signoff sim signoff/bosc.toml psd --corner tt --out build/lead/psd`, with the
model fitted from block runs with bosc_core extracted (capacitance only) and the
other blocks as schematics, and the model's feedthrough taken over the count
window. The bench took about 4 minutes, most of it in the block runs.

=================== =========
Figure              tt
=================== =========
harmonic_error_db   0.78
harmonic_3_db       -0.77
harmonic_5_db       -0.78
harmonic_7_db       -0.75
harmonic_9_db       -0.60
fundamental_db      -0.79
relative_error_db   0.20
even_dbc            -33.7
=================== =========

The stretch row is met. Every line lies about 0.8 dB low, and that common loss is
the feedthrough (9.7 % at tt): during the count the held level follows the rail
with the sampler's gain less the feedthrough, while the static calibration levels
see the full gain.

A first run missed the row with 1.19 dB (the 5th line; even lines at -13.2 dBc).
The model then added the feedthrough as the rail at the start of the conversion
window less the rail at the sampling instant. The count integrates the held level
over the whole window, and the 1 us window holds exactly 32 periods of the square
wave, so taking the rail at one instant, 10 ns after B's sample, put a copy of the
rail at that instant into both channels. That copy is correlated with both
samples, is not even in lag, and leaked into the even lines and unevenly into the
odd ones. The model's feedthrough term now takes the rail's mean over the window,
which the psd bench gives in closed form from the square wave's integral over one
period. With the first model the same fitted parameters gave 1.16 to 1.25 dB for
seeds 1 to 6, so that miss was not sampling scatter.

With the ring on its shared supply the CI sign-off run at commit d3f4a5d read
1.109 dB, and the row was missed. With the rings' supplies held while stopped
(VCO matching, Start-up), the clean-clone CI run at commit 76bf8f3 read
0.9015 dB at tt (psd bench, model fitted to the extracted core),
and the stretch row is met again.
