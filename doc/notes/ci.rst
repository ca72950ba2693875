Continuous integration
======================

.ci/run installs make, patch and Python, builds the logic, runs the unit tests and `signoff run` on every configuration in signoff/, and prints signoff/pending.

One failure was met. The Makefile ran `signoff run` on every .toml file in signoff/, which included the included limits file, and signoff judged it as a configuration of its own with no benches, so CI failed. The Makefile now leaves out files ending in .limits.toml.

The last clean-clone run of .ci/run with an empty HOME was at commit ea94076, with
channel B counted over A's periods during calibration and the release sweep in the
model bench. Both configurations ended SIGNOFF PASS: every row of signoff/bosc.toml
was met at every corner, its three faults were caught, and signoff/bosc_core.toml
passed DRC, LVS, its row and its fault. The run took 8607 s on 8 cores of a machine
about half as fast as the one of the run at commit 76bf8f3 (69 minutes), so it
missed CI's 75 minutes (signoff/pending ci_time). After the run the model bench's
time-out went from 35 to 40 minutes, because the trim DAC fault's rerun of the
model bench used 1541 s of its 2100 at slow_cold; no other file that a bench reads
changed, and .ci/run has not been run on that commit.

.. list-table::
   :header-rows: 1

   * - Part
     - Run at commit ea94076 (this machine)
     - Time-out
     - Run at commit 76bf8f3 (a faster machine)
   * - rows of signoff/bosc.toml
     - 5922 s
     -
     - 2889 s
   * - its three faults
     - 2601 s
     -
     - 1172 s
   * - whole-circuit bench
     - 3146 to 3647 s a corner
     - 100 min
     - 1515 to 1750 s a corner
   * - offset bench
     - 342 to 584 s a sample
     - 30 min
     - 197 to 283 s a sample
   * - model bench
     - 1134 to 1379 s a corner
     - 40 min
     - 504 to 657 s a corner
   * - its rerun in the trim DAC fault
     - 1178 to 1541 s a corner
     - 40 min
     - not timed
   * - droop bench
     - 1175 s at fast_hot
     - 30 min
     - 572 s at fast_hot
   * - psd bench
     - 743 s at tt
     - 20 min
     - 333 s at tt
   * - pulling bench
     - 426 to 516 s a corner
     - 16 min
     - 231 to 291 s a corner
   * - resolution bench
     - 378 to 482 s a corner
     - 30 min
     - 169 to 220 s a corner
   * - flow bench
     - 420 s
     - 20 min
     - not timed
   * - sampler bench
     - 62 to 89 s a corner
     - 30 min
     - 40 to 55 s a corner

The earlier run at commit 76bf8f3 met every row of signoff/bosc.toml but ended
SIGNOFF FAIL, because signoff/pending still listed four rows that it met, and
signoff fails a pending row under which nothing fails.

`make tables` failed on that run at first. When every sample of a row with a
statistic runs, signoff writes the statistic alone ("tt, sigma of 20 samples")
instead of one value a sample, and doc/tables.py knew only the latter. It now takes
the statistic as it stands, when it is the one that the row's limit names.
