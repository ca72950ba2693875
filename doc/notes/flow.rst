Logic flow
==========

bosc_ctrl is synthesised, placed and routed by the kit's stock OpenROAD flow (platform ihp-sg13g2, library sg13g2_stdcell) from the RTL in rtl/. flow/run.sh runs the flow with the configuration in flow/config.mk and its work folders under build/flow, then times the routed block once for each corner. `make -s flow-bench` runs the script, reads the slack and routing reports with flow/report.py and runs the reset testbench on the routed netlist.

Constraints
-----------

flow/constraint.sdc holds the constraints below. A derate of 5 % (0.95 early, 1.05 late, on cells and nets) applies at both corners.

.. list-table::
   :header-rows: 1

   * - Clock or port
     - Constraint
     - Reason
   * - clk
     - 10 ns (100 MHz)
     - logic clock
   * - vco_a, vco_b
     - 1.667 ns (600 MHz)
     - The fastest extracted VCO frequency seen is 505 MHz, at the ss_passives_bcs crossing (`make crossings`, extracted core). 600 MHz leaves about 20 % margin.
   * - carry_a, carry_b
     - vco_a and vco_b divided by 2, on counter_channel_a.carry_inverter/Y and counter_channel_b.carry_inverter/Y
     - count[11:1] is clocked by the inverted count[0]. A generated clock on the register's own output crashes the clock-tree builder, so it is placed on the kit inverter after the register.
   * - clock groups
     - asynchronous: clk, vco_a with carry_a, vco_b with carry_b
     - The counts cross into the clk domain only after the window has closed and the counters have stopped. Enable and clear reach the counters through two-flop synchronisers, as does counter A's synchronised enable, which gives counter B its window while calibrating.
   * - rst_n, test_fast, start
     - 2 ns input delay on clk
     - a fifth of the clk period, as in the flow's example design for the kit
   * - every output
     - 2 ns output delay on clk
     - as for the inputs

The upper counter stages count on the falling edge of count[0]. In rtl/bosc_counter.sv this inversion is an instance of the kit's sg13g2_inv_1, named carry_inverter, inside `ifdef SYNTHESIS`, which the flow's slang frontend defines. The kit delay cell on the upper stages' clear (clear_delay, sg13g2_dlygate4sd3_1) sits in the same block. Icarus compiles the plain inversion and a plain wire instead (`make -s rtl-bench`, the whole-circuit bench and the model), so the RTL behaves as before and does not depend on the kit's cell models.

Flow settings
-------------

.. list-table::
   :header-rows: 1

   * - Variable
     - Value
     - Reason
   * - CORNERS
     - slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty
     - The stock flow repairs one corner unless both are given.
   * - HOLD_SLACK_MARGIN, SETUP_SLACK_MARGIN
     - 0.05 ns
     - repair margin
   * - CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE
     - 8, 100 um
     - The kit's fanout limit of 8 holds on the clock nets too.
   * - MAKE_TRACKS
     - pitch 0.48 um across and 0.42 um up on Metal1 to Metal5
     - The platform's tracks miss the cells' grid.
   * - FASTROUTE_TCL
     - layer adjustment 0.3 on Metal2 to Metal5
     - Global routing leaves 30 % of each layer to the detailed router.
   * - FILL_CELLS
     - sg13g2_fill_1, sg13g2_fill_2
     - no decap cells
   * - CORE_UTILIZATION, PLACE_DENSITY
     - 50 %, 0.70
     - small die that routes clean
   * - PRE_FLOORPLAN_TCL
     - flow/keep_clear_delay.tcl, dont_touch on both clear delay cells
     - See the failures below.
   * - PRE_CTS_TCL
     - flow/keep_carry.tcl, dont_touch on both carry inverters
     - See the failures below.
   * - SYNTH_HDL_FRONTEND, ABC_CLOCK_PERIOD_IN_PS
     - slang, 1667 ps
     - SystemVerilog source, mapped for the VCO clock

Results
-------

The figures come from `make -s flow-bench`, run by `signoff sim signoff/bosc.toml flow --out build/flow/signoff`, on the routed layout with the flow's own extraction (OpenRCX, 6_final.spef). Each corner is timed in its own OpenROAD session.

================================ ============ ============ ==========================
Figure                           slow         fast         bench figure
================================ ============ ============ ==========================
worst setup slack                0.581 ns     1.082 ns     setup_slack_ns = 0.5808
worst hold slack                 0.276 ns     0.117 ns     hold_slack_ns = 0.1172
detailed-route violations        0                         drc_violations = 0
reset test on the routed netlist 53 checks, 0 failed       reset_failures = 0
================================ ============ ============ ==========================

The worst setup check at slow is the recovery of count[0] after the clear is released. The worst hold check at fast is the second stage of the clear synchroniser, and the removal of the upper stages' clear keeps 0.174 ns. The detailed router ended clean after four iterations.

The routed block holds 670 standard cells (134 flip-flops, 330 multi-input cells, 131 timing repair buffers, 2 delay cells, 29 clock buffers and 44 inverters) with 12 634 um2 of cell area. The core measures 147.8 um by 143.6 um (21 236 um2, 59 % used) and the die 183.3 um by 183.3 um. `make -s flow-bench` took 6 minutes of wall time on 2 cores in the run that gave these figures.

The reset test is tests/rtl/reset_tb.sv as it is, compiled in Icarus with the routed netlist (6_final.v) and the kit's cell models from $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog. It fails on any unknown output in reset and on every cycle after it. Icarus prints "sorry: ifnone with an edge-sensitive path is not supported" for the models' specify blocks and compiles on. The models carry zero delays, so only the function is simulated. The messages go to build/flow/reset_routed.log.

Failures
--------

.. list-table::
   :header-rows: 1

   * - Failure
     - Cause
     - Fix
   * - With the generated clocks on the carry inverters, the flow's CTS step stopped at ``clock_tree_synthesis`` with ``Signal 11 received``, in ``sta::Sta::checkFanoutPreamble()`` called from ``cts::TritonCTS::setupCharacterization()``.
     - The CTS step first runs repair_clock_inverters, which clones each clock inverter next to its loads and deletes the original, so both generated clocks lost their source pins.
     - flow/keep_carry.tcl, sourced as PRE_CTS_TCL, marks both carry inverters dont_touch.
   * - The flow's final report gives a hold worst slack of -0.279 ns (finish__timing__hold__ws in 6_report.json), and the repair after CTS and after global routing ends with ``[WARNING RSZ-0064] Unable to repair all hold checks within margin.``
     - The flow's session loads both corners and gives the divided clocks the slow corner's delays up to the carry inverter at the fast corner too. The failing check is the removal of clear_sync[1] at count[1] against carry_a. With the fast corner loaded alone, the removal checks of both counters have at least 0.165 ns of slack.
     - flow/run.sh times the finished block once for each corner through the flow's own `make run` with CORNERS set to that corner (flow/corner_slack.tcl), and the bench reads those reports. The flow's repair still places a delay cell (sg13g2_dlygate4sd3_1) on each counter's clear path for the apparent miss, which leaves the 0.279 ns of recovery slack at slow.
   * - With counter B's window taken from A's synchronised enable during calibration, the hold row read -0.102 ns, and the worst check at fast was the removal of counter B's clear at count[10] against carry_b (-0.053 ns). The netlist held no delay cell on B's clear path.
     - The upper stages' divided clock reaches them through count[0] and the carry inverter after a clear released at the same VCO edge, and the flow's repair, whose session carries the wrong latencies at fast, no longer placed a delay cell there. A delay cell kept dont_touch from CTS on was removed by the floorplan's timing repair before that.
     - The RTL puts a kit delay cell (clear_delay, sg13g2_dlygate4sd3_1) on each counter's upper clear under SYNTHESIS, and flow/keep_clear_delay.tcl, sourced as PRE_FLOORPLAN_TCL, marks both dont_touch. The removal check keeps 0.174 ns at fast and the recovery checks 0.581 ns at slow.

The flow's `make lvs` is not run, because it fails as installed and the logic needs no LVS.
