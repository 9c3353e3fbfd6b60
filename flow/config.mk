FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = riblattice_seq
export PLATFORM = ihp-sg13g2

# the kit cell wrapper stands in for the latch model of the clock gate
# sg13g2_lgcp_1 is dont_use on this platform, which only keeps the tools from adding more
export VERILOG_FILES = $(PROJECT_DIR)/rtl/riblattice_seq.sv \
                       $(PROJECT_DIR)/synth/clock_gate_map.v
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# the post-CTS hook sources the SDC again, after SDC_FILE is erased
export RIBLATTICE_SDC = $(SDC_FILE)

export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.35
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl

# clock tree
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# timing repair after the tree, with port budgets taken from it
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05

# routing
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
# fillers only, without the platform's decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

# slack at each corner for the bench
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl
