# Order monitor on the stock ORFS flow for ihp-sg13g2
export DESIGN_NAME = octophase_ctrl
export PLATFORM = ihp-sg13g2

CTRL_FLOW := $(dir $(abspath $(DESIGN_CONFIG)))
export VERILOG_FILES = $(abspath $(CTRL_FLOW)../../rtl/octophase_ctrl.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(CTRL_FLOW)constraint.sdc

# The stock flow drops SDC_FILE before the post-tree repair, so the
# repair script reads the constraints under this name.
export CTRL_SDC = $(SDC_FILE)

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# The stock power grid needs a core over 54 um wide for its TopMetal1
# straps, far more than the monitor's few cells.
export DIE_AREA = 0 0 100 100
export CORE_AREA = 20 20 80 80
export PLACE_DENSITY = 0.6

# clock tree and timing repair
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(CTRL_FLOW)post_cts.tcl
export HOLD_SLACK_MARGIN = 0.02
export TNS_END_PERCENT = 100

# routing grid and fill
export MAKE_TRACKS = $(CTRL_FLOW)make_tracks.tcl
export FASTROUTE_TCL = $(CTRL_FLOW)fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

export NUM_CORES ?= 1
