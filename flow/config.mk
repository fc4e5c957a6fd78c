# ==============================================================================
# config.mk : OpenROAD flow settings of the conversion logic
# ==============================================================================
FLOW_DIR     := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_ROOT := $(abspath $(FLOW_DIR)/..)

# ------------------------------------------------------------------ design
export DESIGN_NAME     = corvid_logic
export DESIGN_NICKNAME = corvid_logic
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/corvid_logic.sv
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ------------------------------------------------------------------ corners
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.10
export OR_SEED           = 7
export NUM_CORES         = 2

# ------------------------------------------------------------------ placement
export CORE_UTILIZATION = 45
export PLACE_DENSITY    = 0.60

# Every Gray bus bit gets the same buffer tree, kept from later repair, so that
# the bits reach each capture together.
export POST_RESIZE_TCL = $(FLOW_DIR)/gray_tree.tcl

# ------------------------------------------------------------------ clock tree
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ------------------------------------------------------------------ routing
export MAKE_TRACKS   = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export FILL_CELLS    = sg13g2_fill_1 sg13g2_fill_2
