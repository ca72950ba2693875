current_design bosc_ctrl

# clocks
create_clock -name clk -period 10.0 [get_ports clk]

# 600 MHz is the fastest extracted VCO frequency seen, 505 MHz at the
# ss_passives_bcs crossing (make crossings), with about 20 % margin.
create_clock -name vco_a -period 1.667 [get_ports vco_a]
create_clock -name vco_b -period 1.667 [get_ports vco_b]

# count[11:1] is clocked by the inverted count[0]. The divided clock sits on
# the kit inverter after the register, because one on the register's own
# output crashes the clock-tree builder.
create_generated_clock -name carry_a -source [get_ports vco_a] -divide_by 2 \
  [get_pins counter_channel_a.carry_inverter/Y]
create_generated_clock -name carry_b -source [get_ports vco_b] -divide_by 2 \
  [get_pins counter_channel_b.carry_inverter/Y]

# The counts cross into the clk domain only after the window has closed and the
# counters have stopped, and enable and clear reach the counters through
# two-flop synchronisers, as does A's synchronised enable, which gives counter B
# its window while calibrating, so the three domains are asynchronous.
set_clock_groups -asynchronous \
  -group {clk} \
  -group {vco_a carry_a} \
  -group {vco_b carry_b}

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set_input_delay 2.0 -clock clk [get_ports {rst_n test_fast start}]
set_output_delay 2.0 -clock clk [all_outputs]
