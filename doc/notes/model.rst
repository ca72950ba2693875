Behavioural model
=================

The model in model/ converts a rail waveform into the two channels' counts. Each
term is one function, and its parameters are fitted at each corner from short
block runs of bosc_afe with bosc_core simulated from its extracted layout. The
model bench (`python3 -m model.bench`, a command bench) makes the block runs,
fits the terms and compares the model with the transistor chain at 13 levels.
The fitted parameters and the chain's table are written to model.json in the
bench's run folder.

Equations
---------

Every polynomial is taken about v0 = 1.20 V.

=============== ==================================================================
Term            Equation
=============== ==================================================================
sampler         held = v + p0 + (g - 1)(v - v0) + c (v - v0)^2, with
                v = rail(t_s + aperture) and t_s the 50 % falling crossing of samp,
                the aperture as the sampler bench defines it
feedthrough     the held level moves by ft x (mean of the rail over the count
                window - rail(t_s + aperture))
VCO             f = f0 + K1 (u - v0) + K2 (u - v0)^2 + K3 (u - v0)^3 + K4 (u - v0)^4,
                u the held level, follower included
trim            channel B adds step x (code - 16) + half_step x half
counter         count = floor(f T + phase) - floor(phase), phase uniform in [0, 1)
kT/C            a Gaussian of sigma ktc added to each held level
mismatch        B's input is moved by offset_v and B's rise f - f0 is scaled by
                1 + gain_error
=============== ==================================================================

The conversion window opens 10 ns (one clk cycle) after the later of the two
sampling edges. The hold node follows the rail by the feedthrough share all
through the hold, and a count integrates the frequency over the window, so the
feedthrough term takes the rail's mean over the window. A first version took the
rail at the window's start instead. For a 32 MHz square wave that put one instant
of the rail into both channels, which raised the even lines of the psd bench to
-13 dBc and moved the odd ones unevenly (harmonic_error_db 1.19 dB at tt). The ring phases and the kT/C draws
come from two generators seeded from the caller's seed, so that one never shifts
the other.

The kT/C term is an estimate. ngspice has no periodic noise analysis and its
devices make no noise in a transient, so the sigma is the noise on hold_a
integrated from 1 kHz to 1 THz by .noise with the switch in track and the rings
stopped. The track gain from the mux input to hold is one at DC, so the figure is
also the input-referred sigma. The deck selects the sparse solver because KLU
breaks .noise.

The mismatch sigmas are those that the offset bench measured over 20 samples on
the extracted core (Offset bench, Results): untrimmed offset 9.63, 11.35 and
8.60 mV and gain mismatch 1.45, 1.64 and 1.18 % at tt, slow_cold and fast_hot.
model.mismatch.draw gives one sample's pair from a fixed seed.

Entry points
------------

``model.fit.fit(folder)``
    The parameters, from every block run at the corner that signoff set, run in
    folder.

``model.chain.convert_pairs(parameters, rail, times_s, skew_s, window_s, seed, code=16, half=True, offset_v=0.0, gain_error=0.0, rail_mean=None)``
    (count_a, count_b) for each sampling instant of A, with B sampling skew_s
    later. rail is a function of time in seconds giving the rail in volts, and
    rail_mean(start, end), where given, its mean over a window in closed form.

``model.chain.two_point_records(parameters, window_s, seed, code=16, half=True, offset_v=0.0, gain_error=0.0)``
    lo_a, lo_b, hi_a and hi_b at cal_lo (1.12 V) and cal_hi (1.28 V).

``model.chain.calibrate(parameters, folder, seed, window_s=4e-6, fast=False, offset_v=0.0, gain_error=0.0)``
    The start-up calibration: the sequencer RTL in Icarus (model/sequencer.py,
    model/sequencer_harness.sv), with each ring's frequency given by the model
    for the mux select, trim code and half that the RTL sets, and seeded ring
    phases. It returns the picked code and half and the two-point records.

``model.parameters.load(path)``
    The parameters from a model.json.

Block runs
----------

Every run apart from the sampler run is bosc_afe on the mux's rail path from a 5 ohm source, with both
samplers on one clock and a 20 ps time step. A level is sampled on a 100 ps edge
of samp, read 35 to 60 ns later (longer after larger steps) and its frequency is
the mean over the whole periods in a 25 ns window of each down-shifted output.
Each held level is the mean of hold_a or hold_b, ports of bosc_core, over the same
window.

========= =================================== ========================================
Run       Circuit and levels                  Gives
========= =================================== ========================================
sampler   the sampler bench's deck as it      aperture and feedthrough, each the
          stands, on the corner's cells;      mean of the two channels' figures
          rings running                       that the deck prints
vco       rings running, code 16, half low;   per channel p0, g and c (held level
          1.07 to 1.31 V in 40 mV steps,      against the input) and f0 to K4
          then 1.33 V                         (frequency against the held level)
trim      four runs at 1.19 V with equal      step = (f_B(24) - f_B(8)) / 16, the
          timing: code 8, 24 and 16 with      half step from code 16 with half high
          half low, code 16 with half high;   less half low, and B's slope against
          two more at 1.17 and 1.21 V,        its held level from 1.17 to 1.21 V
          code 16, half low
noise     rings stopped, track, 1.20 V        ktc
chain     code 16, half high; 1.08 to         both transistor frequencies and held
          1.32 V in 20 mV steps, one          levels at each level
          transient of 904 ns
========= =================================== ========================================

The fitted levels lie between the checked ones and past both ends of the rail, so
no checked level is fitted. The sampler's gain here is the held step over the
input step with the rail still after sampling, which carries the pedestal's
change with the level. The sampler bench reads its gain with the rail returned to
1.20 V, which leaves out the feedthrough, so its figure is lower by about the
feedthrough.

The aperture has one definition, the effective sampling instant of a 40 mV/ns ramp
with the feedthrough as its own term (Sampler gain and aperture), and one figure,
sampler.aperture_ps, held by the row aperture. The model's aperture_s is that
figure's definition and ramp at the same corner, because the sampler run is the
sampler bench's own deck, so the model bench prints no aperture.

error_counts is the largest magnitude of (f_model - f_transistor) x 1 us over
both channels and the 13 levels, unquantised, because two counts with
independent phases differ by a count even for a perfect fit. trim_step_mv and
half_step_mv are B's frequency steps over B's slope against its held level between
the runs at 1.17 and 1.21 V, so they are referred to the hold node, where the trim
DAC was sized. The trim bench (`python3 -m model.trim`) makes the trim runs alone and
prints the same terms, so that the row model_trim_step and the trim DAC fault take
minutes rather than the whole model bench.

Results
-------

From `signoff sim signoff/bosc.toml model -j 3 --out build/model/corners`, with
bosc_core simulated from its extracted layout and the other blocks on the
schematic.

======================== ========= ========= =========
Figure                   tt        slow_cold fast_hot
======================== ========= ========= =========
error_counts             0.544     0.303     0.400
sampler_gain             1.011     1.027     0.995
pedestal_a_mv (1.20 V)   -41.1     -27.5     -63.7
pedestal_curvature_per_v -0.083    -0.113    -0.051
feedthrough_pct          9.70      9.36      10.29
f0_a_mhz (held 1.20 V)   337.3     385.7     267.6
kvco_mhz_per_v (K1)      723       537       849
k2_mhz_per_v2            -671      -522      51
k3_mhz_per_v3            -712      503       -3827
trim_step_mv             2.52      2.24      2.82
half_step_mv             1.17      1.13      1.43
ktc_estimate_uv          192       170       225
held_fit_mv              0.20      0.18      0.27
vco_fit_mhz              0.065     0.097     0.086
======================== ========= ========= =========

The transistor chain at 1.20 V ran at 306.7 and 308.1 MHz at tt. The model is
below the chain by 0.2 to 0.5 counts over most of the rail at tt, at both
channels alike. The fits leave at most 0.27 mV on the held level and 0.1 MHz on
the frequency at the fitted levels. Eight levels fix K3 and K4 loosely, and they
differ between the channels (K4 6600 and 7929 MHz/V^4 at tt) while K1 and K2
agree within 2 %. Only their sum over the rail is checked.

Each corner took 379 to 405 s of ngspice CPU time on one core (ngspice_cpu_s),
with the three corners run side by side.

The table comes from the model's earlier sampler run, with the rings stopped and
the feedthrough from a 100 mV fall in hold. With the sampler bench's deck in its
place, `signoff sim signoff/bosc.toml model --corner tt` gave feedthrough_pct 9.49
and an internal aperture of 261.9 ps, the sampler bench's aperture_ps at tt. Every
other figure at tt matched the table to its digits, error_counts included (0.544),
and the run took 506 s of ngspice CPU time. slow_cold and fast_hot were not rerun. The rows model_agreement (at most
1 count) and model_trim_step (2.0 to 3.0 mV) are met at every corner.

trim_step_mv and half_step_mv in the table are referred to the hold node by the VCO
fit's slope, as the bench did then. With B's slope from the runs at 1.17 and 1.21 V,
the clean-clone CI run at commit 1377258 gave a trim step of 2.53, 2.25 and 2.83 mV
and a half step of 1.30, 0.50 and 1.44 mV at tt, slow_cold and fast_hot, against
2.53, 2.25 and 2.81 mV and 1.30, 0.50 and 1.43 mV by the fit's slope in the run at
commit ea94076.

Count check
-----------

`make model-count-check` runs `python3 -m model.count_check` once at tt outside
CI, in the configuration sizing/model_count.toml. At 1.08, 1.20 and 1.32 V, with
code 16 and half high, each channel's frequency is taken over 25 ns as in the
chain run, and the rising edges of the same channel are then counted over the
following 1 us. A count must be floor(f x 1 us) or one more.

From `make model-count-check` (extracted core, tt, three runs side by side in
4 minutes):

======= ======= ================ ============ ========= =========
Level   Channel f over 25 ns     f x 1 us     Counted   Allowed
======= ======= ================ ============ ========= =========
1.08 V  A       209.455 MHz      209.455      209       209, 210
1.08 V  B       210.988 MHz      210.987      211       210, 211
1.20 V  A       306.827 MHz      306.827      307       306, 307
1.20 V  B       308.283 MHz      308.283      308       308, 309
1.32 V  A       390.422 MHz      390.422      391       390, 391
1.32 V  B       391.670 MHz      391.670      392       391, 392
======= ======= ================ ============ ========= =========

Every count is allowed (misses = 0), so the 25 ns frequency stands for the 1 us
count at tt.

Circuit fault
-------------

tests/faults/trimdac_diode_width.patch writes the trim DAC's reference diode 24u
wide instead of 48u. Run on a patched copy of the tree with
`signoff sim signoff/bosc.toml model -j 3`, when the trim step was still referred
to the hold node by the VCO fit's slope, it moved trim_step_mv to 4.74, 4.23 and
5.29 mV at tt, slow_cold and fast_hot, against 2.52, 2.24 and 2.82 mV without it.
model_agreement stayed met (0.53, 0.40 and 0.40 counts), because the fit follows
the changed DAC. The row model_trim_step (2.0 to 3.0 mV) now reads the trim bench,
and signoff reruns that bench alone for the fault. With `signoff sim
signoff/bosc.toml trim -j 3` on a patched copy the trim bench reads 4.75, 4.25 and
5.36 mV, against 2.53, 2.25 and 2.83 mV without it, so the row is missed at every
corner. The three corners took 5 minutes side by side.


Agreement with the ring on a shared supply
------------------------------------------

With the ring on its shared supply and the core redrawn, the model bench in the
clean-clone CI run at commit d3f4a5d gave error_counts 0.996, 1.054 and 0.781
counts at tt, slow_cold and fast_hot, so the row model_agreement is missed at
slow_cold. There both channels read 0.99 and 0.74 count below the model at the
chain's first level, 1.08 V, and 0.67 and 1.05 count above it at 1.10 V, and B
reads 0.14 to 0.50 count above it from 1.12 V up. The fit residuals stay small
(held_fit_mv 0.26, vco_fit_mhz 0.33), so the chain and the fit runs disagree
rather than the polynomial.

The cause was the start of the rings. While stopped, the buffer supply vpb rested at
vddq, and for about 20 ns after the start it moved the ring's period through the
gate charge of xpb, while the fit runs and the chain's first levels were read.
With vpb tied to vp and the header current carried near the running level of vp
while stopped (VCO matching, Start-up), the model bench at slow_cold on the
redrawn core gives error_counts 0.549 counts, error_a_counts -0.189 and
error_b_counts -0.549, with vco_fit_mhz 0.122 and held_fit_mv 0.266
(`signoff sim signoff/bosc.toml model --corner slow_cold`, extracted core). The clean-clone CI run
at commit 76bf8f3 gives error_counts 0.248, 0.549 and 0.274 counts at tt, slow_cold
and fast_hot.
