BOSC supply-noise sensor front end
==================================

BOSC senses a processor's core rail on IHP SG13G2 with two matched channels. Each channel selects the rail or a calibration level in a transmission-gate mux, samples it on a PMOS track-and-hold with a 100 fF cap_cmim hold capacitor, buffers the held level with a PMOS source follower and converts it to a frequency in a five-stage ring VCO whose inverters all run from one supply node fed by a current mirror. A counter in the logic counts the down-shifted VCO over a window of clock cycles, so the count is the conversion result, at 5 mV or finer per count in a 1 us window. After reset the sequencer trims channel B's VCO bias until both channels count alike, then records both channels at two calibration levels. The two channels sample at instants that the system sets, and their count pairs feed the autocovariance and PSD estimator in estimator/, which gives the rail's noise spectrum indexed by the sample time within the noise cycle.

Both samplers with their hold capacitors and both VCOs form bosc_core, which is drawn with the devices that set the channels' offset and gain interleaved in common centroid (86 um by 102 um). Every analog device is a thick-oxide sg13_hv device on VDDQ. The logic is synthesised from SystemVerilog onto sg13g2_stdcell.

Block diagram
-------------

::

   rail, cal_lo, cal_hi
      |
      +--> mux A --> sampler A* --hold_a--> follower A --vctl_a--> VCO A* --osc_a--> downshift A --vco_a--> counter A --+
      |      ^          ^ samp_a                                                                                        |
      |     sel                                                                                                   sequencer
      +--> mux B --> sampler B* --hold_b--> follower B --vctl_b--> VCO B* --osc_b--> downshift B --vco_b--> counter B --+
             ^          ^ samp_b                                      ^ itrim_b                                          |
      levelup x4 <-- sel_rail, sel_lo, sel_hi, rst_n               trim DAC <-- trim[4:0], trim_half <-----------------+
      bias --> vbp (followers, VCOs, DAC), vbn (DAC)               * drawn together as bosc_core

Pins
----

The analog top is bosc_afe (cells/bosc_afe.spice) and the logic top is bosc_ctrl (rtl/bosc_ctrl.sv). The logic drives the analog top's selects, trim inputs and reset, and counts its vco_a and vco_b outputs.

.. list-table::
   :header-rows: 1
   :widths: 26 16 10 48

   * - Pin
     - Level
     - Direction
     - Function
   * - rail
     - 1.08 to 1.32 V
     - input
     - sensed core rail
   * - cal_lo, cal_hi
     - 1.12 V, 1.28 V
     - input
     - calibration levels from the system
   * - samp_a, samp_b
     - 0 or VDDQ
     - input
     - sample clocks; high tracks, the falling edge is the sampling instant
   * - vddq
     - 3.3 V
     - supply
     - quiet analog supply
   * - vdd, vss
     - 1.2 V, 0 V
     - supply
     - digital rail (logic, level-shifter inputs, down-shifters) and common ground
   * - clk
     - vdd
     - input
     - 100 MHz logic clock
   * - rst_n
     - vdd
     - input
     - active-low reset; the rings are held stopped while it is low
   * - test_fast
     - vdd
     - input
     - start-up windows of 200 ns instead of 4 us
   * - start
     - vdd
     - input
     - one clk-cycle pulse after the system's sampling edges starts one conversion
   * - count_a, count_b [11:0]
     - vdd
     - output
     - results of the last conversion
   * - done
     - vdd
     - output
     - one-cycle pulse when count_a and count_b are valid
   * - cal_done
     - vdd
     - output
     - calibration finished
   * - trim [4:0], trim_half
     - vdd
     - output
     - chosen trim code and half step
   * - lo_a, lo_b, hi_a, hi_b [11:0]
     - vdd
     - output
     - two-point records at cal_lo and cal_hi over the start-up window

Operating conditions
--------------------

============================ =================== ========================================
Quantity                     Range               Note
============================ =================== ========================================
rail                         1.08 to 1.32 V      driven through 5 ohm with real edges
VDDQ                         3.135 to 3.465 V    sg13_hv devices only
vdd                          1.08 to 1.32 V
temperature                  -20 to 105 C
cal_lo, cal_hi               1.12 V, 1.28 V      from the system, through about 50 ohm
clk                          100 MHz
============================ =================== ========================================

Sign-off runs three corners: tt (1.20 V, VDDQ 3.3 V, 27 C), slow_cold (ss, 1.08 V, 3.135 V, -20 C, passives wcs) and fast_hot (ff, 1.32 V, 3.465 V, 105 C, passives bcs).

Operation
---------

Conversion
~~~~~~~~~~

The system lets both channels track and then drops samp_a and samp_b at the instants it wants to compare, with B's edge the skew after A's. One clk cycle later it pulses start. The sequencer releases the counters' clear, enables both counters for the window (100 clk cycles, 1 us, once calibrated), waits four cycles for the counters to stop and then loads count_a and count_b and pulses done. Enable and clear reach each counter through a two-flop synchroniser clocked by its own VCO, and the counts are read only after the counters have stopped. A conversion takes the window plus six clk cycles.

The count of a channel is the number of VCO edges in the window, floor(f T + phase), where the ring's phase at the window's start is uniform, so the quantisation is dithered.

Calibration
~~~~~~~~~~~

After reset the mux of both channels selects cal_lo and cal_hi together, so each settles near 1.20 V, in the middle of the rail. The trim code is 10000 and trim_half is low. Conversions 1 to 5 each set the next bit of the code and clear it when count_b exceeds count_a (more code gives more current and a faster B), until the two counts are equal. Equal counts end the bit search at the visited code with trim_half low. A search without a tie asserts trim_half after conversion 5, so that B ends within half a step of the balance. Conversion 6 records lo_a and lo_b at cal_lo, and conversion 7 records hi_a and hi_b at cal_hi. cal_done then rises and the mux selects the rail. Mux and code changes happen only at done, so each track phase settles on the new level.

While cal_done is low, counter B takes its window from counter A's synchronised enable and counts over the same whole periods of A. Only B's phase then quantises the difference of the counts, so counts that differ give the sign of B less A, and equal counts put B within one count of A. Each of B's records therefore also carries A's quantisation. Once calibrated, each channel counts over its own window, and the quantisation of the two channels is independent.

The trim holds at the temperature and VDDQ at which it was made. The offset that it cancels and the weight of a trim step both move with temperature and VDDQ, and not together, so the offset after trim is given only for a calibration at the same condition. The calibration must be run again, by reset, after either moves.

The search draws about 0.9 mA from cal_lo and cal_hi while both are selected, during the search only.

Test mode
~~~~~~~~~

With test_fast high the start-up windows are 20 clk cycles (200 ns). A 200 ns count is then 4 to 5.5 trim steps (a step is 0.18 to 0.25 of a count with the trim steps of the model terms below), so the counts often tie near the balance and a tie places it only within one count. Each search conversion after the tie whose counts still differ therefore moves the code one step against the difference. The search leaves B less than one count from A at its level, which is the resolution of a 200 ns count, about 12 mV at the input at tt (5 MHz at 1.081 MHz per 2.53 mV of the model terms). The whole-circuit bench calibrates in this mode, and the model bench runs this search on the sequencer RTL with both rings started together at reset release (rows cal_sweep_records and cal_sweep_left).

Logic
-----

bosc_ctrl holds the two 12-bit counters and the sequencer. The first counter stage toggles at the VCO rate, and the upper eleven stages count on the falling edge of the first, through a kit inverter that carries the divided clock in the routed block.

The routed block (`make -s flow-bench`, the kit's stock OpenROAD flow) holds 670 cells with 12 634 um2 of cell area on a 147.8 um by 143.6 um core. The VCO clocks are timed at 600 MHz, which is the fastest extracted VCO frequency seen (505 MHz, at the ss_passives_bcs crossing) with about 20 % margin. clk, each VCO clock and its divided clock are asynchronous groups.

Model
-----

The model in model/ gives both channels' counts for a rail waveform. Its terms are fitted at each corner by the model bench from block runs of the analog top with bosc_core simulated from its extracted layout. Every polynomial is taken about v0 = 1.20 V.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Term
     - Equation
   * - sampler
     - held = v + p0 + (g - 1)(v - v0) + c (v - v0)^2, with v = rail(t_s + aperture) and t_s the 50 % falling crossing of samp
   * - feedthrough
     - the held level moves by ft x (mean of the rail over the count window - rail(t_s + aperture))
   * - VCO
     - f = f0 + K1 (u - v0) + K2 (u - v0)^2 + K3 (u - v0)^3 + K4 (u - v0)^4, with u the held level (follower included)
   * - trim
     - channel B adds step x (code - 16) + half_step x trim_half
   * - counter
     - count = floor(f T + phase) - floor(phase), phase uniform in [0, 1) from a fixed seed
   * - kT/C
     - a Gaussian of sigma ktc added to each held level, an estimate from .noise
   * - mismatch
     - B's input is moved by offset_v and B's rise f - f0 is scaled by 1 + gain_error
   * - calibration
     - the sequencer RTL in Icarus, with each ring's frequency given by the terms above for the mux select, code and half that it sets, and B counted over A's periods

Kvco falls by about a quarter across the rail, and not at a constant rate, so a quadratic alone leaves more than a count at 1 us (doc/notes/model_fit_order.rst). The kT/C term is an estimate: ngspice has no periodic noise analysis and its devices make no noise in a transient, so ktc is the sampler's output noise in track integrated by .noise.

The fitted terms below come from the model bench at each corner, and the untrimmed offset sigma from the offset bench's samples, of the same sign-off run as the electrical characteristics. Both channels' figures are given as A / B where the bench prints them apart. The aperture and the gain mismatch sigma are rows of the electrical characteristics. K3 and K4 are fixed loosely by eight fitted levels and only their sum over the rail is checked.

.. model terms: generated by doc/tables.py (make tables), never edited by hand

Generated by doc/tables.py from the model bench and the offset bench of the clean-clone CI run (.ci/run, empty HOME) of signoff/bosc.toml at commit 1377258.

.. list-table::
   :header-rows: 1

   * - Term
     - tt
     - slow_cold
     - fast_hot
   * - sampler gain g, A / B
     - 1.011 / 1.011
     - 1.026 / 1.026
     - 0.994 / 0.994
   * - pedestal p0 (mV), A / B
     - -40.97 / -40.99
     - -27.57 / -27.59
     - -63.86 / -63.9
   * - pedestal curvature c (1/V)
     - -0.1015
     - -0.1061
     - -0.0488
   * - feedthrough ft (%)
     - 9.489
     - 9.189
     - 9.979
   * - f0 (MHz), A / B
     - 345.9 / 346.2
     - 357.9 / 357.4
     - 322.6 / 323.9
   * - K1 (MHz/V), mean of A and B
     - 414.5
     - 394.6
     - 416.9
   * - K2 (MHz/V^2), mean of A and B
     - -112.7
     - -119.9
     - -138.4
   * - K3 (MHz/V^3), mean of A and B
     - 103.9
     - 127.9
     - 467
   * - K4 (MHz/V^4), mean of A and B
     - -221.8
     - 435.8
     - 1804
   * - trim step (MHz / mV at hold)
     - 1.081 / 2.53
     - 0.9102 / 2.246
     - 1.241 / 2.829
   * - half step (mV at hold)
     - 1.302
     - 0.5014
     - 1.438
   * - ktc, estimate (uV rms)
     - 192.6
     - 170.3
     - 225.2
   * - untrimmed offset sigma (mV)
     - 9.311 (20 samples)
     - 9.287 (20 samples)
     - 10.29 (20 samples)

.. end of model terms

Estimator
---------

The estimator in estimator/ reads count files, one for each skew between the channels, each with a header that holds the window, the noise cycle's period, the skew, the calibration levels, both channels' two-point records and curvature terms, then one line a sample: A's sample time within the noise cycle and the two counts. Counts become volts through the quadratic that passes through both records with the model's curvature. The estimator forms the cross-covariance of A's and B's volts about each channel's mean in bins of A's sample time, which is C(t, tau) at tau equal to the skew, its time average C(tau) over the bins, and the line spectrum of the noise cycle from C(tau) over a set of skews. Each channel's own noise (kT/C, quantisation) is uncorrelated with the other's and drops out of the cross-covariance. A garbled count file stops the estimator with a message that names the file and the line. The format and the known-answer tests are given in doc/notes/estimator.rst.

Electrical characteristics
--------------------------

The table is written by doc/tables.py (`make tables`) from the values of one sign-off run of signoff/bosc.toml and signoff/bosc_core.toml. In signoff/bosc.toml bosc_core is simulated from its extracted layout (capacitance only) and the other blocks as schematics. The model rows come from the model, with its terms fitted from block runs of the same netlists. The offset is sampled over 20 fixed-seed mismatch samples at every corner, the locked row at tt and the project's own rows at slow_cold and fast_hot, and the gain mismatch row gives the sigma over the same samples. Each offset row is trimmed and measured at its own corner, and holds only at the temperature and VDDQ of the calibration (Calibration).

.. results table: generated by doc/tables.py (make tables), never edited by hand

Generated by doc/tables.py from the clean-clone CI run (.ci/run, empty HOME) of signoff/bosc.toml and signoff/bosc_core.toml at commit 1377258. A row with samples gives its worst fixed-seed mismatch sample at the corner, or the statistic that its limit names.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Unit
     - Netlist
     - tt
     - slow_cold
     - fast_hot
     - Status
   * - resolution
     - at most 5
     - mV
     - extracted core, other blocks schematic
     - 2.492
     - 2.524
     - 2.441
     - met on the schematic
   * - tracking_bw
     - at least 1
     - GHz
     - extracted core, other blocks schematic
     - 1.548
     - 1.287
     - 1.709
     - met on the schematic
   * - hold_droop
     - at most 1
     - mV
     - extracted core, other blocks schematic
     -
     -
     - 0.388
     - met on the schematic
   * - offset_trimmed
     - at most 5, 20 samples
     - mV
     - extracted core, other blocks schematic
     - 2.271
     -
     -
     - met on the schematic
   * - cal_conversions
     - at most 7
     - conversions
     - extracted core, other blocks schematic
     - 7
     - 7
     - 7
     - met on the schematic
   * - cal_residual
     - at most 1
     - counts
     - extracted core, other blocks schematic
     - 1
     - 0
     - 0
     - met on the schematic
   * - vddq_current
     - at most 0.9
     - mA
     - extracted core, other blocks schematic
     - 0.4843
     -
     -
     - met on the schematic
   * - function_tt
     - at least 20
     - counts
     - extracted core, other blocks schematic
     - 39.5
     -
     -
     - met on the schematic
   * - function
     - at least 20
     - counts
     - extracted core, other blocks schematic
     - 39.5
     - 37.5
     - 40
     - met on the schematic
   * - model_agreement
     - at most 1
     - counts
     - model against extracted core
     - 0.2481
     - 0.549
     - 0.274
     - met on the schematic
   * - psd_harmonics
     - at most 1 (stretch)
     - dB
     - model
     - 0.9015
     -
     -
     - met on the schematic (stretch)
   * - logic_bench
     - at most 0
     - failures
     - RTL in Icarus
     - 0
     -
     -
     - met
   * - logic_setup_slack
     - at least 0
     - ns
     - routed logic
     - 0.5808
     -
     -
     - met
   * - logic_hold_slack
     - at least 0
     - ns
     - routed logic
     - 0.1172
     -
     -
     - met
   * - logic_route_drc
     - at most 0
     - violations
     - routed logic
     - 0
     -
     -
     - met
   * - pulling_lock
     - at most 1.25
     - mV
     - extracted core, other blocks schematic
     - 0
     - 0
     - 0
     - met on the schematic
   * - offset_trimmed_slow_cold
     - at most 5, 20 samples
     - mV
     - extracted core, other blocks schematic
     -
     - 2.079
     -
     - met on the schematic
   * - offset_trimmed_fast_hot
     - at most 5, 20 samples
     - mV
     - extracted core, other blocks schematic
     -
     -
     - 2.22
     - met on the schematic
   * - gain_mismatch
     - sigma at most 0.95, 20 samples
     - %
     - extracted core, other blocks schematic
     - 0.4839
     - 0.375
     - 0.5541
     - met on the schematic
   * - cal_sweep_records
     - at most 1
     - counts
     - RTL on the model's rings, fitted to extracted core
     - 1
     - 1
     - 1
     - met on the schematic
   * - cal_sweep_left
     - at most 1
     - counts
     - RTL on the model's rings, fitted to extracted core
     - 0.6744
     - 0.6304
     - 0.6987
     - met on the schematic
   * - model_trim_step
     - 2 to 3
     - mV
     - model, fitted to extracted core
     - 2.53
     - 2.246
     - 2.829
     - met on the schematic
   * - logic_routed_reset
     - at most 0
     - failures
     - routed logic
     - 0
     -
     -
     - met
   * - tracking_wells
     - at least 1
     - GHz
     - extracted core, other blocks schematic
     - 1.443
     - 1.205
     - 1.589
     - met on the schematic
   * - aperture
     - 100 to 400
     - ps
     - extracted core, other blocks schematic
     - 260.8
     - 231.8
     - 312.5
     - met on the schematic
   * - tracking_bw (bosc_core)
     - at least 1
     - GHz
     - extracted
     - 1.548
     - 1.287
     - 1.709
     - met

.. end of results table

The logic flow row gives the worst setup slack over the slow and fast corners and the worst hold slack, both with a 5 % derate.

Plots
-----

.. image:: vco_transfer.png

VCO frequency against the input at the mux at the three corners: the transistor chain with the core extracted (dots) and the model (lines), with the difference in counts at 1 us below.

.. image:: tracking.png

Tracking response from the 5 ohm source to hold_a, at 1.08 and 1.32 V at each corner, extracted core.

.. image:: offset_trim.png

Offset of the 20 fixed-seed samples at tt before trim (at 1.20 V) and after the 4 us trim at 1.08, 1.20 and 1.32 V, extracted core.

.. image:: psd_square.png

Spectrum recovered by the estimator from the model's counts for a 32 MHz square wave of 20 mV on the rail, against the square wave's lines, tt.

.. image:: core_layout.png

The drawn core, 86 um by 102 um, channel A on the left.

The plots are drawn by doc/plots.py (`make plots`) from the run folders of `signoff run signoff/bosc.toml` in the clean-clone CI run at commit 8915c87 and the core picture by layout/picture.py (`make layout-picture`).
