# ascycle_logic on the stock ORFS flow, ihp-sg13g2
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = ascycle_logic
export DESIGN_NICKNAME = ascycle_logic
export PLATFORM = ihp-sg13g2

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(addprefix $(FLOW_DIR)/../rtl/,ascycle_logic.sv sequencer.sv correction.sv)
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# ORFS unsets SDC_FILE before the tree is built, so post_cts.tcl reads the SDC under this name.
export ASCYCLE_SDC = $(SDC_FILE)

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Decaps placed after detailed routing break the kit's rules, so only fillers are placed.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# clock tree
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
