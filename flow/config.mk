export TRIM_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME = trim_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(TRIM_FLOW)/../rtl/trim_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(TRIM_FLOW)/trim_ctrl.sdc
# the flow unsets SDC_FILE before clock tree synthesis, so post_cts.tcl reads this one
export TRIM_SDC = $(TRIM_FLOW)/trim_ctrl.sdc

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.65

# repair at both corners, not only the typical one
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05

# timing repair after the tree, against the SDC read again with the tree built
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(TRIM_FLOW)/post_cts.tcl

# the kit's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' grid, which the platform's miss
export MAKE_TRACKS = $(TRIM_FLOW)/tracks.tcl
export FASTROUTE_TCL = $(TRIM_FLOW)/fastroute.tcl

# no decap cells in the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 7

export POST_FINAL_REPORT_TCL = $(TRIM_FLOW)/report_corners.tcl
