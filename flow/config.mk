# Byte logic through the stock OpenROAD flow on ihp-sg13g2

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME     = byte_logic
export DESIGN_NICKNAME = byte_logic
export PLATFORM        = ihp-sg13g2

# synthesis
export VERILOG_FILES      = $(addprefix $(PROJECT_ROOT)/,$(shell cat $(PROJECT_ROOT)/rtl/files.f))
export SYNTH_HDL_FRONTEND = slang
# maps the receive FIFO's clock gates to the kit's sg13g2_lgcp_1
export VERILOG_DEFINES    = -D OPENROAD_CLKGATE
export ABC_CLOCK_PERIOD_IN_PS = 8000

# constraints, read again once the clock tree is built
export SDC_FILE  = $(FLOW_DIR)/byte_logic.sdc
export LOGIC_SDC = $(FLOW_DIR)/byte_logic.sdc

# corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan and placement
export CORE_UTILIZATION = 45
export PLACE_DENSITY    = 0.60
# One site of padding either side cut pin access from about 410 to 40 CPU s in each of global
# and detailed routing, since cells no longer abut.
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1
export MAKE_TRACKS      = $(FLOW_DIR)/tracks.tcl
export FILL_CELLS       = sg13g2_fill_1 sg13g2_fill_2

# clock tree
# Liberty's fanout limit of 8 holds on the clock nets too, so leaf clusters stay at 8 sinks and
# the root gets a buffer every 100 um.
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100

# timing repair after the tree, against port budgets taken from the built tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.05

# routing
export FASTROUTE_TCL        = $(FLOW_DIR)/fastroute.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/global_route.tcl
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/detail_route.tcl

# The bench reads only its own reports, so the stock timing summaries after each stage are left
# out.
export SKIP_REPORT_METRICS = 1

# worst slack of each corner on the routed design
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_checks.tcl
