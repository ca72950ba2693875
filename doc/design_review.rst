Design review
=============

The plan was reviewed twice before design work, each time from the requirements and the plan alone, by working concrete cases through it. The first review found DR1 to DR7 and the plan was corrected for each. The second review added R1 and R2. The first cut was then read as netlists and run logs and checked with runs that its own benches do not make, which found FC1 to FC11. The project with the core drawn and extracted was read and checked the same way, which found DC1 to DC7. A later check of the 200 ns start-up search found CS1. The table keeps each failing case, its severity, the fix or the reason it stands open, and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Rail feedthrough onto the held sample in the system bench's 1 us frames, with a 100 mV step between samp_a and samp_b at slow_cold and fast_hot. With the dummy in the switch's well, 12 to 16 % feedthrough leaves about 18.9 counts against 20.
     - high
     - Dummy in its own n-well tied to hold with no shared diffusion. Switch with an even finger count and its hold-side drains inside. Kvco floor of 250 MHz/V. step_counts is the half difference of the up and down frames, so offset cancels.
     - droop bench (feedthrough_pct) and system bench (step_up_counts, step_down_counts) at every corner
   * - DR2
     - Tracking bandwidth at slow_cold and 1.08 V. The switch's own channel and the mux node were left out of the budget, which gives about 0.95 GHz.
     - high
     - Mux path of 100 ohm at most carried by the NMOS, switch of 550 ohm at most, hold node budgeted at 185 fF in track and mux node at 100 fF. Target 1.25 GHz on the schematic.
     - tracking bench at every corner, with junction areas and wire loads
   * - DR3
     - Kvco at tt with a 250 MHz mid-rail frequency. The V-to-I body effect and the ring's fixed delay bring it to 168 to 198 MHz/V, so resolution fails.
     - high
     - Kvco/f budgeted with the body effect. Mid-rail frequency 250 to 330 MHz at tt. Counter, down-shifter and current budgets taken at 450 MHz.
     - resolution bench (f_mid_mhz, kvco_mhz_per_v) at every corner, and the V-to-I sweep of vco-sizing (Gm R)
   * - DR4
     - Droop at fast_hot and 1.32 V. A dummy driven by samp itself turns on before the switch opens, and the uncancelled pedestal forward-biases the hold-side junction at 105 C.
     - high
     - Two inverters in series, the second driving the dummy, so the dummy turns on after the switch has opened. Pedestal of 60 mV at most.
     - droop bench (pedestal_mv, droop_rail_fall_mv) at fast_hot in sign-off, and by hand at tt and slow_cold. The runs with samp fall times of 50, 100 and 300 ps at fast_hot on the extracted core with the 4u/0.8u follower (make droop-edges) give droop_mv 0.418, 0.462 and 0.459 mV, where the 8u/2u follower on the schematic gave 1.45 to 1.65 mV (doc/notes/droop_edges.rst). The pedestal is 66 to 69 mV, over its 60 mV budget (signoff/pending).
   * - DR5
     - The search truncates, and at 200 ns windows ties are common and were always broken one way.
     - high
     - At 200 ns ties alternate between keeping and clearing the bit, clearing first. Rounding by half a step, with the sign corrected by R1. At 4 us a step is several counts, and the first-tie rule left every sample with one tie half a step slow (residual -0.51 mV on average over 20 samples at tt), so a 4 us tie now keeps its bit and leaves half low (doc/notes/mid_balance.rst). The 200 ns rule was replaced under CS1.
     - rtl bench (offsets of +0.1, +0.9 and -0.9 step, ties in both orders at 200 ns, scripted ties at 4 us), offset bench (residual_mv and trim_half per sample), model unit tests
   * - DR6
     - Extracted core with both channels on cal_lo. Interleaved ring stages couple 0.3 to 1.2 fF between the rings and pull them into lock over 2 to 8 trim steps.
     - high
     - Only the DC matching devices and the hold capacitors are interleaved. Each ring is one group in its own n-well and guard ring, with a grounded shield between the two. A fixed 10 ps step in the pulling bench keeps ngspice's shared time points from pulling the rings together.
     - pulling bench on the extracted core (lock_mv, held to 1.25 mV by the row pulling_lock, and split_error_pct) at every corner; the extracted coupling between ring nodes of the two channels is below 0.001 fF (make core-parasitics); with the ring on its shared supply the two supply nodes vp couple 0.54 fF to each other in the header row (signoff/pending vp_coupling), and lock_mv stays 0 at every corner in the clean-clone CI run at commit 76bf8f3
   * - DR7
     - CI time. Offset, system, model, flow, the core's configuration and four faults come to 210 to 250 core-minutes against 240.
     - medium
     - System bench at 20 minutes a corner at most, offset at 2 minutes a sample, faults aimed at short benches (the trim DAC fault at the trim bench).
     - CI log, which prints each bench's time; 71 minutes in the clean-clone CI run at commit 1377258, over both budgets (signoff/pending ci_time, offset_bench_time, system_bench_time)
   * - R1
     - 4 us search with balance at code 18.05. With trim_half high during the search, the search keeps the largest code with code + 0.5 at or below the balance and ends at 17, so B is left 0.5 to 1.5 steps slow once trim_half drops.
     - high
     - trim_half stays low during conversions 1 to 5 and is asserted from conversion 6 onward, so the final code sits within half a step of the balance. After a tie at 4 us it stays low, because the code then sits on the balance.
     - model unit tests (balance at 18.05 and offsets of both signs), rtl bench, offset bench
   * - R2
     - fast_hot, a channel samples 1.32 V and the rail then falls to 1.08 V for the whole 1 us hold. The switch's well follows the rail, so the hold-side junction is forward-biased by up to 0.29 V.
     - high
     - The dummy was resized so that the pedestal is negative at fast_hot (about -31 to -40 mV), which keeps the hold-side junction at 184 mV of forward bias after the full fall. droop_mv now takes the worst of the still rail and the 1.32 to 1.08 V fall, measured after the capacitive step. The droop bench gave 0.523 mV at fast_hot on the first-cut schematic. On the extracted core the dummy is 7.5u and the follower is back at 4u/1u, because a larger follower settled slowly enough to pull hold by 2.4 mV, and the droop bench gives 0.521 mV at fast_hot (doc/notes/sampler_droop.rst).
     - droop bench (droop_mv, droop_rail_full_fall_mv, forward_full_fall_mv) at every corner
   * - FC1
     - 8 mismatch samples at tt trimmed at cal_lo to about 1 mV reach 6.7 mV at 1.30 V. The channel slopes differ by about 2 % sigma, and the offset bench measured at cal_lo alone.
     - high
     - offset_mv is the worst over 1.08, 1.20 and 1.32 V at the picked code, each level with its own local slope. The devices that set the channel gain were resized from a one-device-at-a-time Pelgrom sweep (make vco-mismatch), which left the gain mismatch near 1.3 % sigma (doc/notes/vco_mismatch.rst). The search therefore balances the channels in the middle of the rail, with cal_lo and cal_hi selected together, so that the gain error acts over 0.12 V on either side (doc/notes/mid_balance.rst). The ring was then changed to bring the gain mismatch down (DC1).
     - offset bench (offset_mv, offset_cal_mv, gain_mismatch_pct), 20 samples at every corner in sign-off (rows offset_trimmed, offset_trimmed_slow_cold, offset_trimmed_fast_hot and gain_mismatch). With the ring on its shared supply all 60 samples run and give 2.07, 2.30 and 2.41 mV worst and 0.46, 0.46 and 0.51 % gain sigma at tt, slow_cold and fast_hot (clean-clone CI run at commit 76bf8f3)
   * - FC2
     - Untrimmed offset sigma 12.5 mV at tt and 14.1 mV at slow_cold against a trim range of +-39 mV.
     - medium
     - The fixed-current units and the other devices that dominate were enlarged for a sigma of 9.5 mV at most.
     - offset bench (untrimmed_signed_mv per sample): sigma 9.26, 8.93 and 10.23 mV at tt, slow_cold and fast_hot over 20 samples each with the ring on its shared supply (clean-clone CI run at commit 76bf8f3), so the 9.5 mV target is missed at fast_hot (signoff/pending untrimmed_fast_hot); the datasheet's model terms give the same figures from the same run
   * - FC3
     - The system bench has identical channels, so its search never meets a real offset in CI.
     - medium
     - make system-mismatch runs the whole-circuit bench on 3 fixed-seed mismatch samples at each corner from a configuration outside signoff/, with each sample's code beside the offset bench's code.
     - the recorded make system-mismatch run: with the bench's 50 ps step, 2 counts were left in 2 of 3 samples at fast_hot; the cause was that step (doc/notes/fast_hot_residual.rst), and with 20 ps every sample at every corner takes 7 conversions and leaves 1 count (doc/notes/system_mismatch.rst)
   * - FC4
     - The rings started only from an initial condition on an inner ring node, which an extracted netlist renames, and the system bench's operating point converged only through the transient fallback.
     - high
     - A stop device on n1 of each ring holds it while run (rst_n level-shifted) is low. No bench sets an initial condition. model/spice.py fails a run on an initial condition for a missing node or a transient operating point. The system bench sets rshunt=1e12 because the logic's outputs leave every mux path off at the operating point, and the resolution, pulling and droop benches set rshunt=1e14, because the stopped rings keep gmin stepping from finishing at slow_cold. With the ring on its shared supply the drawn core's operating point fell back in 8 of 60 offset samples' first runs; stop devices on n3 and n5 cut the stopped ring's loop, the buffer supply is tied to vp and the header current carried while stopped, and the offset bench restarts a run that still falls back from a node set, on which Newton must then converge (doc/notes/operating_points.rst).
     - system bench (startup_a_ns, startup_b_ns) at every corner; doc/notes/ring_startup.rst; tests/test_spice.py
   * - FC5
     - The sampler scales the input by 0.87 to 0.93 and delays the sampling instant by 165 to 228 ps, and the rail feeds through during hold.
     - medium
     - The sampler bench prints sampler_gain and aperture_ps per channel at every corner, beside the droop bench's feedthrough_pct. The model takes all three.
     - The model bench fits the still gain, pedestal with its curvature, aperture and feedthrough from its own sampler run at every corner (gain 1.011, 1.027 and 0.995 with the rail still after sampling; aperture 259, 224 and 312 ps; feedthrough 9.70, 9.36 and 10.29 % at tt, slow_cold and fast_hot, extracted core), and the model's feedthrough takes the rail's mean over the count window (doc/notes/model.rst). The sampler bench is kept as a block bench, outside the rows (signoff/pending).
   * - FC6
     - The co-simulation wrapper's four output vectors were listed as a fault.
     - none
     - No change. The Icarus shim keeps the declared port order, and the row was dropped (doc/notes/rtl_cosim.rst).
     - none needed
   * - FC7
     - Kvco falls by about a quarter across the rail, so a two-point line leaves a bow of about 4 mV between the calibration levels.
     - medium
     - The model's VCO polynomial in the held level, fitted per corner and channel. A quadratic left 1.3 counts at tt, so the fit carries terms up to the fourth power, and the pedestal a square term (doc/notes/model_fit_order.rst). The estimator converts counts with each channel's two-point line and the model's curvature term.
     - model bench (error_counts 0.248, 0.549 and 0.274 at tt, slow_cold and fast_hot with the ring on its shared supply and its supplies held while stopped, extracted core, clean-clone CI run at commit 76bf8f3; 1.054 at slow_cold before the supplies were held), the estimator's conversion tests, the datasheet's transfer plot
   * - FC8
     - A patch to cells/bosc_sampler.spice reaches no bench once bosc_core has its layout key.
     - high
     - The circuit fault moved to the mux (its rail NMOS written 4.8u instead of 48u), caught by tracking_bw. The fault that moves a figure of the model is the trim DAC's reference diode written 24u wide instead of 48u, which doubles the fitted trim step (4.74, 4.23 and 5.29 mV) and is caught by the project's row model_trim_step. The sampler-well slip is now the layout fault, a patch to layout/core.py caught by LVS.
     - the faults of signoff/bosc.toml and signoff/bosc_core.toml
   * - FC9
     - Thirteen levels of real 1 us counts make the model bench the longest job and count quantisation twice.
     - medium
     - Transistor frequencies over 25 ns after settling, all 13 levels in one 904 ns transient, compared unquantised as f x 1 us. A real 1 us count was checked once outside CI to equal floor(f x 1 us) or one more (make model-count-check: six counts at tt, no miss).
     - model bench at every corner, 497 to 650 s of ngspice CPU time a corner (ngspice_cpu_s, clean-clone CI run at commit 76bf8f3), which now includes the sampler bench's deck; doc/notes/model.rst
   * - FC10
     - A swapped sample order cannot fail the stationary known answers of the estimator.
     - medium
     - Two cyclostationary known answers (noise in one half of the noise cycle, and a sawtooth on the rail) with a skew wider than one sample-time bin, checked bin by bin. The planted swap of time order fails both and only those; the planted halved variance fails six tests.
     - tests/test_estimator.py, and tests/test_estimator_faults.py, which applies each planted patch to a copy and requires the known answers to fail
   * - FC11
     - The flow's clocks miss the counter's divided clock and the clock crossing.
     - medium
     - A kit inverter (carry_inverter) after count[0] carries the divided clock of each counter, and clk, vco_a with its divided clock and vco_b with its divided clock are asynchronous groups. The VCO clocks are timed at 600 MHz. Each corner is timed in its own session, because the flow's two-corner session gives the divided clocks the slow corner's latency at the fast corner too (doc/notes/flow.rst).
     - flow bench: setup slack 0.279 ns, hold slack 0.116 ns, no route violation, reset test on the routed netlist with no unknown output
   * - DC1
     - The offset bench at slow_cold on 20 samples of another seed, extracted core, reaches 7.15 mV over the rail with a gain mismatch sigma of about 2 %, while sign-off samples the offset at tt alone.
     - high
     - The ring's inverters run from one supply node vp fed by five separate copies of the pmos diode, so the frequency follows the mirror current and a ring device moves it only through vp, and the output buffer has its own supply. It was chosen from three candidates by the one-device Pelgrom sweep at three corners: 0.42, 0.42 and 0.44 % pair gain sigma on the schematic against 1.43, 1.51 and 1.28 % for the starved ring (doc/notes/vco_mismatch.rst). The core was redrawn with it, DRC and LVS clean. The project's rows offset_trimmed_slow_cold, offset_trimmed_fast_hot and gain_mismatch (sigma, every corner) sample the offset at every corner in CI. The drawn ring's stopped state first left the operating point of 10 of 20 offset samples at tt and at slow_cold on the transient fallback. Stop devices on n3 and n5 and a stopped load on vp and vpb fixed that and let the ring's period hold from its first edge (doc/notes/operating_points.rst), at 0.43, 0.40 and 0.41 % pair gain sigma in the sweep. On the extracted core all 60 samples run and give 0.46, 0.46 and 0.51 % gain sigma, 2.07, 2.30 and 2.41 mV worst over the rail and 9.26, 8.93 and 10.23 mV untrimmed sigma at tt, slow_cold and fast_hot (clean-clone CI run at commit 76bf8f3), against targets of 0.95 %, 3.5 mV and 9.5 mV, so only the untrimmed sigma at fast_hot misses its target. make crossings and make system-mismatch were rerun on the redrawn core; 4 of the 9 whole-circuit runs of the latter hit the time-out beside a CI run (signoff/pending system_mismatch_rerun).
     - rows offset_trimmed, offset_trimmed_slow_cold, offset_trimmed_fast_hot, gain_mismatch; make vco-mismatch; make vco-startup; tests/test_offset.py (restart from a node set)
   * - DC2
     - The rail resonance sampled with the core extracted moves the held level 0.91 times the rail at tt, the still gain less the feedthrough, while the estimator converts with the static two-point line, so every line of a fast rail comes out about 0.8 dB low.
     - medium
     - Open, the next step: less hold-side drain in the drawn switch, the feedthrough measured on chip by one more conversion and the estimator corrected by it.
     - psd bench (harmonic_error_db), signoff/pending (sampler_feedthrough)
   * - DC3
     - The README and the datasheet gave results copied by hand from two different runs, and disagreed on the offset at tt.
     - medium
     - doc/tables.py (make tables) writes both results tables, and the datasheet's model terms, from the run folders of one sign-off run of both configurations and names its commit. A sampled row shows its worst sample, or the statistic that its limit names.
     - tests/test_tables.py; the tables as written from the clean-clone CI run that they name
   * - DC4
     - A user with count files from the chip has to write Python to get a spectrum.
     - medium
     - Open, the next step: the estimator as a command.
     - none yet
   * - DC5
     - The kit's extraction gives the n-wells no capacitance, so the switch well on in and the dummy well on hold are missing from every extracted tracking run.
     - medium
     - layout/wells.py reads the drawn wells from the GDS that layout/core.py writes and gives each well on a signal net the kit's n-well junction (ddnwpsub) at its drawn area and perimeter (make core-wells). benches/tracking_wells.sp is the tracking deck with those junctions, held by the project's row tracking_wells at every corner. The 'tool:' row stays, because signoff's own extraction still leaves the wells out.
     - row tracking_wells (1.443, 1.205 and 1.589 GHz at tt, slow_cold and fast_hot, clean-clone CI run at commit 76bf8f3); tests/test_wells.py; signoff/pending (core_well_capacitance)
   * - DC6
     - Three runs give three apertures for one sampler (478 to 616 ps, 224 to 312 ps and 163 to 225 ps).
     - low
     - The aperture is the effective instant of a 40 mV/ns ramp through mux and sampler that keeps its level until hold is read, with the feedthrough from the still steps as its own term, measured from samp's 50 % falling crossing. The sampler bench prints it, the model bench runs the same deck for its term and no longer prints one of its own. The 478 to 616 ps came from cells that have since changed: the old deck reads 264 ps at tt on the extracted core. Over the offset bench's 20 samples at tt the channels' apertures differ by 3.67 ps sigma (doc/notes/sampler_bench.rst).
     - row aperture (260.8, 231.8 and 312.5 ps at tt, slow_cold and fast_hot, clean-clone CI run at commit 76bf8f3)
   * - DC7
     - CI took 45 minutes on 8 cores against an aim of 30, and the sampled offset rows at slow_cold and fast_hot would add about 20 minutes.
     - medium
     - The rows run, and the clean-clone CI run at commit 76bf8f3 took 69 minutes on 8 cores: the rows of signoff/bosc.toml 48 minutes with all 60 offset samples, its three faults 20 minutes. A 50 ps step and a 20 ns window each moved the offset by more than a tenth of its row, so the offset bench keeps its cost of 197 to 283 s a sample (doc/notes/offset_bench.rst, doc/notes/ci.rst).
     - the CI log's times; signoff/pending (ci_time, offset_bench_time, system_bench_time, droop_bench_time)
   * - CS1
     - 200 ns search from reset release, 2900 cases a corner: records up to 3 counts apart, B 1.70 counts from A.
     - high
     - B counted over A's periods; a tie ends the bit search, later differences step the code.
     - rows cal_sweep_records, cal_sweep_left
