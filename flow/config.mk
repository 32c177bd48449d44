FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = adc_logic
export DESIGN_NICKNAME = adc_logic
export PLATFORM = ihp-sg13g2

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(FLOW_DIR)/../rtl/adc_logic.sv
export SDC_FILE = $(FLOW_DIR)/adc_logic.sdc

# the SDC again after the tree, where SDC_FILE is no longer set
export LOGIC_SDC = $(SDC_FILE)

# floorplan
export CORE_UTILIZATION = 45
export PLACE_DENSITY = 0.60

# A free site beside each cell eases pin access. Without it, one Metal2 spacing violation
# held detailed routing for 19 iterations.
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# repair at both corners, not at the typical one alone
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# clock tree
# The library's fanout limit of 8 holds on the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# routing
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/pre_route.tcl
