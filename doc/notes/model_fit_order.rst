Model fit orders
================

The model's first form held the sampler to a straight line (gain and pedestal)
and the VCO to a quadratic in the held level (gain and curvature). Neither is
close enough for the model_agreement row, whose count at 1 us is 1.4 mV of input
at tt.

Cause
-----

A hand run of the chain deck at tt (13 levels from 1.08 to 1.32 V, extracted
core) was fitted by hand on its own 13 levels. A quadratic in the held level left
up to 1.3 MHz at 1.08 V and -0.9 MHz near 1.14 V. Kvco falls from about 800 to
630 MHz/V across the rail and not at a constant rate, so the rest has a cubic
shape. The held level against the input was concave: its slope fell from 1.03
near 1.08 V to 0.99 near 1.32 V, and the held level lay 0.8 mV below a fitted line
at both ends and up to 0.55 mV above it in the middle. The switch's and the dummy's charge both depend on the level, so
the pedestal is not linear in it.

With a cubic VCO and the straight sampler, the model bench
(`signoff sim signoff/bosc.toml model --corner tt --out build/model/tt`) read
error_counts 0.977 at tt. The model lay 0.78 to 0.98 counts below the chain from
1.16 to 1.22 V, where the sampler's line is furthest from the held level, and the
held level's fit left 0.90 mV.

Fix
---

The pedestal takes a square term (pedestal_curvature_per_v) and the VCO a cubic
and a quartic term (k3_hz_per_v3, k4_hz_per_v4), fitted on eight levels. On the
same bench the fits then leave at most 0.27 mV and 0.1 MHz at the fitted levels,
and error_counts reads 0.54, 0.30 and 0.40 at tt, slow_cold and fast_hot
(Behavioural model, Results).
