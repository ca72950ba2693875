Continuous integration
======================

.ci/run installs make, patch and Python, builds the logic, runs the unit tests and `signoff run` on every configuration in signoff/, and prints signoff/pending.

One failure was met. The Makefile ran `signoff run` on every .toml file in signoff/, which included the included limits file, and signoff judged it as a configuration of its own with no benches, so CI failed. The Makefile now leaves out files ending in .limits.toml.

The last clean-clone run of .ci/run with an empty HOME, at commit 20c49ea with the core extracted, took 51 minutes on 8 cores shared with three other simulations and ended SIGNOFF OPEN for bosc and SIGNOFF PASS for bosc_core. The system bench started after the offset samples and took about 30 minutes of it, so CI misses its 30-minute aim on a shared machine.
