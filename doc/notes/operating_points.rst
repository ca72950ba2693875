Operating points
================

Every bench begins with a DC operating point at t=0, and that point must converge
without ngspice's transient fallback. The fallback ramps the sources from zero and
integrates, so a latch or a node without a DC path is left wherever the ramp put it.

State at t=0
------------

The resolution, pulling and droop benches drive bosc_core in the state that it has
after power-up with reset asserted. Every node then has one DC value. The pulling
bench has no mux and no level shifter.

====================  =========================  ======================================
Node                  Value at t=0               Set by
====================  =========================  ======================================
ring nodes n1 to n5   n1, n3 and n5 low, n2     the stop devices on n1, n3 and n5,
                      and n4 at vp               since run is low until 1 ns
hold_a, hold_b        equal to the input         samp high, so each switch tracks
mux node              the selected input         exactly one path on (resolution, droop)
level shifters        output at the input level  the input from a source, the pull-down
                                                 on that side stronger than the pull-up
trim DAC (pulling)    code 16, half low          sources
====================  =========================  ======================================

At slow_cold the fallback's operating point was compared node by node with one
that gmin stepping or Newton reached. The two agree to 0.1 mV on every node of all three
benches except ten nets of the extracted core, so the state is unique and every
other node has a DC path.

Resistor bodies of the extracted core
-------------------------------------

The extraction gives the body of each rppd segment a net of its own. The kit's rppd
subcircuit connects only the two heads and the substrate, so the body net keeps
its capacitance (8.2 to 9.5 fF to the substrate, up to 0.45 fF to xva_src and
xvb_src) and no device. signoff ties each such net to ground through 1e15 ohm.
The core has ten of them, one in each rppd row of the V-to-I array, including the
two dummy rows (net_n17_5_n25_91 to net_n17_5_n52_91). They are the only nodes
that the fallback leaves unsettled, at 4 to 81 mV, where a solved operating point
puts them at 0 V. They are not why the operating point fails, because with their
resistors lowered to 1 Gohm the pulling bench still fell back at slow_cold.

Cause
-----

Started from zero, Newton does not converge in any of the three benches at any
corner, and ngspice goes on to gmin stepping. At tt and fast_hot dynamic gmin
stepping completes. At slow_cold the pulling and droop benches also fail true gmin
stepping and source stepping and run from the fallback, and so did the resolution
bench in the CI sign-off run at commit 20c49ea. With one more gate, held off, on
the mux node the resolution bench reached its point by true gmin stepping instead,
which shows how narrow the margin is.

The solution itself is well conditioned. In the pulling bench at slow_cold, Newton
started from the solved values (a node set on every node, in a diagnostic copy
only) converges at once with no shunt. The stopped rings make the start hard. bosc_vco alone, on the schematic
with vctl and vbp from sources and run low at slow_cold, needs gmin stepping. With
its ring inverters removed it converges directly.

The solver's own settings gave no consistent result in the pulling bench at
slow_cold. gmin=1e-10, 100 gmin steps and pivrel=1e-2 left it on the fallback,
while itl1=1000, pivrel=0.1, pivtol=1e-15 and the KLU solver each got through at a
different stage, so none of them is used. A node set is not used either, because
every ring node is an inner node of the drawn core.

Fix
---

Each of the three benches sets rshunt=1e14, 100 Tohm from every node to ground.
Newton or dynamic gmin stepping then reaches the
operating point at every corner in every bench, and at each of the droop bench's
three levels. The hold node draws 0.013 pA through it at 1.32 V, 0.1 uV over a
1 us hold. The whole-circuit bench uses 1e12 for its floating mux nodes, but at
1e12 the droop bench's hold would move by about 9 uV, close to 2 % of droop_mv at
fast_hot. The operating points with
1e12 and 1e15 agree to within 10 uV on every node of the droop bench at slow_cold.

Runs
----

Each bench from `signoff sim signoff/bosc.toml BENCH --corner CORNER --out
build/opfix/BENCH_CORNER`, bosc_core from its extracted layout and the other
blocks as schematics. The earlier figures and operating points are from the CI
sign-off run at commit 20c49ea. CI runs the droop bench at fast_hot only, so its
operating points at slow_cold and tt come from the deck's operating point alone,
solved by ngspice from a copy of the deck under signoff's corner header.

=============  =========  ==========================  ==============================
Bench          Corner     Before                      With rshunt=1e14
=============  =========  ==========================  ==============================
resolution     slow_cold  fallback                    dynamic gmin stepping
resolution     tt         dynamic gmin stepping       dynamic gmin stepping
resolution     fast_hot   dynamic gmin stepping       dynamic gmin stepping
pulling        slow_cold  fallback                    dynamic gmin stepping
pulling        tt         dynamic gmin stepping       dynamic gmin stepping
pulling        fast_hot   dynamic gmin stepping       Newton
droop          slow_cold  fallback                    dynamic gmin stepping, 3 levels
droop          tt         dynamic gmin stepping       dynamic gmin stepping, 3 levels
droop          fast_hot   dynamic gmin stepping       dynamic gmin stepping, 3 levels
=============  =========  ==========================  ==============================

================  =========  ======  ======
Figure            Corner     Before  Now
================  =========  ======  ======
resolution_mv     tt         1.776   1.781
resolution_mv     slow_cold  2.211   2.210
resolution_mv     fast_hot   1.423   1.407
f_mid_mhz         tt         356.3   356.0
f_mid_mhz         slow_cold  400.4   400.4
f_mid_mhz         fast_hot   286.1   286.1
droop_mv          tt                 0.204
droop_mv          slow_cold          0.069
droop_mv          fast_hot   0.521   0.520
pedestal_mv       fast_hot   64.35   64.35
feedthrough_pct   fast_hot   10.73   10.73
lock_mv           all three  0       0
split_error_pct   tt         0.746   0.746
split_error_pct   slow_cold  0.478   0.381
split_error_pct   fast_hot   0.761   0.736
================  =========  ======  ======

These runs were made with the 4u/1u follower on its 2u/2u source, while the mux
carried a fourth gate on its output node (a 12u/0.6u NMOS held off, since removed).
The resolution bench without the shunt, run on the same tree through a copy of the
deck, gave 1.781 mV at tt and 1.406 mV at fast_hot, so the change since the CI run
comes from that gate and not from the shunt. The pulling bench has no mux and
reads the same at tt to every printed digit. Its split_error_pct moved by 0.1 at
slow_cold, where the earlier run started from the fallback, which is about 1.5 ppm
of the ring frequency.

With the 4u/0.8u follower and the three-gate mux, each bench's operating point
alone, solved from a copy of the deck under signoff's corner header, converges by
Newton or dynamic gmin stepping at every corner and at each droop level. Without
the shunt the pulling bench still falls back at slow_cold. The droop edge and
crossing runs on these cells (Sample clock edges and the hold, Corner crossings)
reached every operating point without the fallback.

Offset bench with the ring on a shared supply
---------------------------------------------

With the ring on its shared supply node and the core redrawn, the offset bench's
operating point failed in 10 of 20 samples at tt and 10 of 20 at slow_cold, and in
none at fast_hot, on the extracted core (clean-clone CI run at commit c5ea985). In
9 samples the first run, at code 16, failed, in 10 a later run of the search and in
one the run over the rail at the picked code. 18 ended on the transient fallback
and 2 failed outright. The same 20 samples at slow_cold all converged with the whole core on
the schematic.

Each failing deck was run once more as an operating point alone, with one change.

========================================  ===================
Change                                    Converged, of 20
========================================  ===================
rshunt 1e13 instead of 1e12               15
rshunt 1e14                               15
1 Mohm from each vpb to vss               16
========================================  ===================

Each change left a different set of samples failing, so none was a fix.

Cause in the drawn ring
-----------------------

The first run of each of the 60 samples (code 16, mid path), solved as an operating
point alone from copies of the CI run's decks, fell back in 8 of 60 with the
extracted core and in none with the core on the schematic. With the seeds moved
(a 9 appended to each), the two gave 8 and 0 of 60 again. Swapping parts of the two
netlists placed the difference in the extracted VCO, and within it in the headers:
the extraction gives each 8u/2u header as two 4u/2u devices, and the schematic with
its headers split the same way failed in 6 and 8 of 60. With ng=2 on each header,
the same drawn geometry as one instance, it failed in none.

The failing points are sound. Newton started from the fallback's node voltages
converges at once. What makes the path from zero fragile is the stopped ring.
Only xstop holds n1 low, against xpi1, which carries the whole header current.
The loop through the five stages then keeps a high gain, and the split headers'
draws are enough to tip Newton off its path. A resistor of 10 Gohm from n3 and n5 of
each ring to vss made the three failing decks that were tried converge, while the
same resistors on n1, on n2 and n4, or on vp and vpb each left one of them on the
fallback.

Fix
---

xstop3 and xstop5 hold n3 and n5 low while run is low. Their pmos are then off, so
they hold against no current and cut the loop at three nodes. In the stopped state
xsw also ties vpb to vp, and xsl with the diode xsd takes the header current near
the running level of vp, so no node of the ring hangs on a current source. The
table counts the runs of all 60 samples' decks (328 runs, every code that the CI
run's searches visited), solved as an operating point alone on the extracted core
of commit d3f4a5d with the devices added to its netlist.

================================================  ==========  ==========  ==========
Netlist                                           CI seeds    7 appended  9 appended
================================================  ==========  ==========  ==========
as extracted                                      8 of 60     (not run)   8 of 60
xstop3 and xstop5                                 1           5           2
xstop3, xstop5, xsw, xsl and xsd                  0           4           0
================================================  ==========  ==========  ==========

The first row counts only the first run of each sample. The fix leaves about one
run in a hundred on the fallback, and the failures gather in single samples, so the
offset bench restarts those. When a run's operating point ended on the transient
fallback, the bench solves the same deck as an operating point alone with rshunt
at 10 Gohm (then 100 Gohm if that fails), writes its node voltages as a node set,
and runs the deck again. Newton must converge on the deck itself from that start,
and a run that still falls back stops the sample. The node set only picks the
starting point, so the result is the deck's own operating point. The bench prints
each restarted run and counts them as restarts. In a copy of the first run of
tt sample 14, which fell back in the CI run, the restart converged without the
fallback.

In the clean-clone CI run at commit 76bf8f3, with the devices drawn in the core, all
60 offset samples ran and none of their runs needed the restart.
