FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

export DESIGN_NAME = bosc_ctrl
export DESIGN_NICKNAME = bosc_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_DIR)/rtl/bosc_counter.sv \
                       $(PROJECT_DIR)/rtl/bosc_seq.sv \
                       $(PROJECT_DIR)/rtl/bosc_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# abc maps for the vco clock, the fastest one
export ABC_CLOCK_PERIOD_IN_PS = 1667

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05

# floorplan
export CORE_UTILIZATION = 50
export PLACE_DENSITY = 0.70
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# The kit's fanout limit of 8 holds on the clock nets too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# delay cells on the counters' upper clear, and the divided clocks' inverters
export PRE_FLOORPLAN_TCL = $(FLOW_DIR)/keep_clear_delay.tcl
export PRE_CTS_TCL = $(FLOW_DIR)/keep_carry.tcl
