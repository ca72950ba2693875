Continuous integration
======================

.ci/run installs make, patch and Python, builds the logic, runs the unit tests and `signoff run` on every configuration in signoff/, and prints signoff/pending.

Two failures were met. The Makefile ran `signoff run` on every .toml file in signoff/, which included the included limits file, and signoff judged it as a configuration of its own with no benches, so CI failed. The Makefile now leaves out files ending in .limits.toml.

The clean-clone run at commit ea94076 took 8607 s on 8 cores of this machine, which
is about half as fast as the one of the run at commit 76bf8f3 (69 minutes), and a
landing check of the same tree was stopped at 7200 s. The 60 offset samples took
about 27 600 s of the 47 000 s of simulation in the rows, and the trim DAC fault
reran the whole model bench at three corners after every row had finished, 2600 s
at the end. The offset decks now run at a 40 ps step and reltol 1e-3, which came
closer to 5 ps runs than the former 20 ps at 1e-4 and takes half the time (Offset
bench, Step and tolerance). The row model_trim_step now reads the trim bench, which
makes the model's trim runs alone, so the fault reruns 5 minutes of simulation
(Model, Circuit fault).

The last clean-clone run of .ci/run with an empty HOME, at commit 1377258, took
4259 s (71 minutes) on the same machine and ended SIGNOFF PASS for both
configurations: every row of signoff/bosc.toml was met at every corner, its three
faults were caught, and signoff/bosc_core.toml passed DRC, LVS, its row and its
fault. The rows took 3828 s and the faults 349 s. The whole-circuit bench now sets
the time: its corners start after the typical corner's 20 offset samples, 6 to 9
minutes into the rows, and run for up to 53 minutes. Each bench used at most 0.58
of its time-out (the droop bench).

.. list-table::
   :header-rows: 1

   * - Part
     - Run at commit 1377258
     - Run at commit ea94076
     - Time-out
   * - rows of signoff/bosc.toml
     - 3828 s
     - 5922 s
     -
   * - its three faults
     - 349 s
     - 2601 s
     -
   * - whole-circuit bench
     - 2725 to 3163 s a corner
     - 3146 to 3647 s a corner
     - 100 min
   * - offset bench
     - 140 to 229 s a sample
     - 342 to 584 s a sample
     - 30 min
   * - model bench
     - 1061 to 1255 s a corner
     - 1134 to 1379 s a corner
     - 40 min
   * - trim bench
     - 217 to 267 s a corner
     - not in that run
     - 30 min
   * - the trim DAC fault
     - 346 s (trim bench)
     - 1178 to 1541 s a corner (model bench)
     -
   * - droop bench
     - 1043 s at fast_hot
     - 1175 s at fast_hot
     - 30 min
   * - psd bench
     - 670 s at tt
     - 743 s at tt
     - 20 min
   * - pulling bench
     - 414 to 472 s a corner
     - 426 to 516 s a corner
     - 16 min
   * - resolution bench
     - 328 to 443 s a corner
     - 378 to 482 s a corner
     - 30 min
   * - flow bench
     - 308 s
     - 420 s
     - 20 min
   * - sampler bench
     - 69 to 101 s a corner
     - 62 to 89 s a corner
     - 30 min

The earlier run at commit 76bf8f3 met every row of signoff/bosc.toml but ended
SIGNOFF FAIL, because signoff/pending still listed four rows that it met, and
signoff fails a pending row under which nothing fails.

`make tables` failed on that run at first. When every sample of a row with a
statistic runs, signoff writes the statistic alone ("tt, sigma of 20 samples")
instead of one value a sample, and doc/tables.py knew only the latter. It now takes
the statistic as it stands, when it is the one that the row's limit names.
