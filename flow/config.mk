# Sequencer in the stock flow

export DESIGN_NAME = hf_sequencer
export DESIGN_NICKNAME = hf_sequencer
export PLATFORM = ihp-sg13g2

FLOW_SOURCE := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES = $(abspath $(FLOW_SOURCE)/../rtl/hf_sequencer.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_SOURCE)/hf_sequencer.sdc
export SEQUENCER_SDC = $(SDC_FILE)

# Repair both corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05

# Floorplan
# The core is far larger than the cells need, because the platform's grid puts
# two TopMetal straps and their offset across the core and fails below about 55 um.
export DIE_AREA = 0 0 110 110
export CORE_AREA = 20 20 90 90
export PLACE_DENSITY = 0.6

# Tracks on the cells' grid
export MAKE_TRACKS = $(FLOW_SOURCE)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_SOURCE)/fastroute.tcl

# Clock tree within the Liberty fanout of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_SOURCE)/post_cts.tcl

# Fill without decaps, placed before detailed routing
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL = 1
export PRE_DETAIL_ROUTE_TCL = $(FLOW_SOURCE)/fill.tcl
