Whole-circuit bench
===================

The system bench runs bosc_afe with the logic RTL in Icarus through d_cosim. Seven calibration frames of 320 ns at 200 ns windows are followed by two 1 us frames, in which the rail steps 100 mV between the falling edges of samp_a and samp_b, up in the first frame and down in the second. Each frame's track phase starts 10 ns after the logic's done pulse, so that a mux change made at done settles before the next sampling edge.

Failures met while bringing it up
---------------------------------

.. list-table::
   :header-rows: 1

   * - Failure
     - Cause
     - Fix
   * - The run stalled in the operating point for over 10 minutes and hit the 25 minute limit.
     - Each five-stage ring has a metastable operating point. Gmin and source stepping failed and the transient operating point never settled while the rings oscillated.
     - First one node of each ring was given an initial condition of 0 V, which converged only through ngspice's transient operating point. Each ring now has a stop device on n1 that holds it while run (the level-shifted rst_n) is low, so the rings have one operating point and no bench sets an initial condition.
   * - With the rings stopped, the operating point still failed: gmin and source stepping and then the transient operating point, with every analog node NaN.
     - The co-simulated logic drives all its outputs low until its first evaluation, so no mux path is on and each mux node, which also carries the sampler switch's n-well, has no DC path. Undefined outputs driven low or at the reset levels and node sets on the logic outputs did not help, and with the selects driven from sources at the reset levels the operating point converged.
     - The bench sets rshunt=1e12 (1 pA at 1 V on every node). Dynamic gmin stepping then converges at tt without the transient fallback.
   * - The mux selects and trim code reached the analog inputs wrongly.
     - The kit buffers were instanced with input and output swapped. The kit cell's first pin is its output X.
     - Buffers are instanced as output, input, vdd, vss.
   * - A mux change landed 2 ns before a sampling edge.
     - The first timeline sampled 40 ns after the previous frame, and done came about 35 ns into that track phase.
     - Frames of 320 ns with the track phase after done.
   * - The whole run took about 32 minutes at tt.
     - reltol 1e-4 on two free-running rings.
     - reltol 1e-3 in this bench. The first conversion gave the same counts (51 and 48) with both settings at tt. That check did not cover the step cap, which was 50 ps.
   * - With mismatch at fast_hot, 2 of 3 samples left 2 counts after calibration.
     - With a 50 ps step cap a channel that samples alone held a level up to 4 mV off, differently in every frame, and with samp_b 4 ns late the errors of A and B differ.
     - The step is capped at 20 ps, which leaves 1 count in every sample (Residual at fast_hot with mismatch).

Run at tt by hand from the committed cells (schematic), 16 minutes on one core: cal_conversions 7, cal_residual_counts 1, step_up_counts 47, step_down_counts -50, step_counts 48.5, iddq_ma 0.511.
