Continuous integration
======================

.ci/run installs make, patch and Python, builds the logic, runs the unit tests and `signoff run` on every configuration in signoff/, and prints signoff/pending.

One failure was met. The Makefile ran `signoff run` on every .toml file in signoff/, which included the included limits file, and signoff judged it as a configuration of its own with no benches, so CI failed. The Makefile now leaves out files ending in .limits.toml.

The last clean-clone run of .ci/run with an empty HOME, at commit 8915c87 with the core extracted, took 57 minutes on 8 cores with no other simulation on the machine. Both configurations ended SIGNOFF PASS. The rows of signoff/bosc.toml took 38 minutes and its three faults 17 minutes. The whole-circuit bench took 26 to 28 minutes a corner at its 20 ps step and started after the first offset samples, so it sets the length of the run together with the 20 offset samples of 200 to 224 s each.
