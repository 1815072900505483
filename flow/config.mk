# OpenROAD-flow-scripts configuration of rietra_ctrl on ihp-sg13g2

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))

export DESIGN_NAME = rietra_ctrl
export PLATFORM = ihp-sg13g2

# SystemVerilog through Yosys's built-in slang frontend
export VERILOG_FILES = $(abspath $(FLOW_DIR)/../rtl/rietra_ctrl.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/rietra_ctrl.sdc
# The flow unsets SDC_FILE before the clock tree step, so post_cts.tcl reads it under this name.
export RIETRA_SDC = $(SDC_FILE)
# The platform reads ABC's period from the SDC with sed, which can't follow the SDC's variables.
export ABC_CLOCK_PERIOD_IN_PS = 20000

# slow and fast corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
# Repair hold 0.1 ns past zero, so the routed design keeps some margin.
export HOLD_SLACK_MARGIN = 0.1

# floorplan
# The platform's power grid needs a core of about 55 um for its TopMetal1 straps.
export CORE_UTILIZATION = 15
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl

# clock tree: Liberty's fanout limit of 8 binds the tree's leaves too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# routing
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
# Fillers without the platform's decap cells, placed before detailed routing, which then routes them clean.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/fill.tcl
