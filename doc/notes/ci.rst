Continuous integration
======================

.ci/run installs make, patch and Python, builds the logic, runs the unit tests and `signoff run` on every configuration in signoff/, and prints signoff/pending.

One failure was met. The Makefile ran `signoff run` on every .toml file in signoff/, which included the included limits file, and signoff judged it as a configuration of its own with no benches, so CI failed. The Makefile now leaves out files ending in .limits.toml.

The last clean-clone run of .ci/run with an empty HOME was at commit 76bf8f3, with
the ring on its shared supply, the stopped ring's devices and the core redrawn with
them. It took 69 minutes on 8 cores with no other simulation on the machine.
Every row of signoff/bosc.toml was met, but the configuration ended SIGNOFF FAIL,
because signoff/pending at that commit still listed four rows that the run now met
(offset_trimmed, offset_trimmed_slow_cold, gain_mismatch and model_agreement), and
signoff fails a pending row under which nothing fails. The rows were removed from
signoff/pending after that commit, and .ci/run has not been run again on the
commit that removes them. signoff/bosc_core.toml ended SIGNOFF PASS.

An earlier clean-clone run at commit 80a3193 was stopped before its faults. make
system-mismatch ran beside it, and its droop bench at fast_hot did not finish within
the bench's 15 minute limit.

============================  ==============================================
Part                          Time in the run at commit 76bf8f3
============================  ==============================================
rows of signoff/bosc.toml     2889 s
its three faults              1172 s (the trim DAC fault reruns the model bench at every corner, two at a time; the mux and sequencer faults take under 10 s each)
whole-circuit bench           1515 to 1750 s a corner
offset bench                  197 to 283 s a sample, 60 samples
model bench                   504 to 657 s a corner
droop bench                   572 s at fast_hot
pulling bench                 231 to 291 s a corner
resolution bench              169 to 220 s a corner
psd bench                     333 s at tt
sampler bench                 40 to 55 s a corner
============================  ==============================================

With all 60 offset samples running to the end, the rows take 10 minutes more than
in the run at commit d3f4a5d, where 20 samples stopped early.

`make tables` failed on that run at first. When every sample of a row with a
statistic runs, signoff writes the statistic alone ("tt, sigma of 20 samples")
instead of one value a sample, and doc/tables.py knew only the latter. It now takes
the statistic as it stands, when it is the one that the row's limit names.
