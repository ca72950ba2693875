Continuous integration
======================

.ci/run installs make, patch and Python, builds the logic, runs the unit tests and `signoff run` on every configuration in signoff/, and prints signoff/pending.

One failure was met. The Makefile ran `signoff run` on every .toml file in signoff/, which included the included limits file, and signoff judged it as a configuration of its own with no benches, so CI failed. The Makefile now leaves out files ending in .limits.toml.

The last clean-clone run of .ci/run with an empty HOME, at commit d3f4a5d with the ring on its shared supply and the core redrawn, took 56 minutes on 8 cores with no other simulation on the machine. signoff/bosc_core.toml ended SIGNOFF PASS. signoff/bosc.toml ended SIGNOFF OPEN, with every failure on the pending list: the operating point of 20 of the 60 offset samples and the model's agreement at slow_cold.

============================  ==============================================
Part                          Time in that run
============================  ==============================================
rows of signoff/bosc.toml     2296 s
its three faults              996 s (the trim DAC fault reruns the model bench at every corner)
whole-circuit bench           1456 to 1576 s a corner
offset bench                  170 to 264 s a sample that ran, 60 samples
model bench                   471 to 586 s a corner
droop bench                   512 s at fast_hot
pulling bench                 205 to 251 s a corner
resolution bench              174 to 216 s a corner
psd bench                     316 s at tt
sampler bench                 30 to 45 s a corner
tracking, tracking_wells      3 to 4 s a corner
============================  ==============================================

The samples that stopped on the operating point ended within their first runs, so a run in which all 60 samples finish will take longer by up to about 20 samples' worth, near 7 minutes on 8 cores.
