FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/../..)

export DESIGN_NAME = sb_ctrl
export DESIGN_NICKNAME = sb_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_DIR)/rtl/sb_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# CORNERS
# Without CORNERS the flow reads the typical Liberty only and repairs nothing at the other corners.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export PDN_TCL = $(FLOW_DIR)/pdn.tcl

# CLOCK TREE
# The Liberty's fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/fill_before_route.tcl

# The platform's decap cells are left out of the fill.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# REPORT
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/clocked_registers.tcl
