CONFIG_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))

export DESIGN_NAME     = trim_ctrl
export DESIGN_NICKNAME = trim_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(CONFIG_DIR)/../rtl/trim_ctrl.sv
export SDC_FILE      = $(CONFIG_DIR)/trim_ctrl.sdc

# The stock frontend rejects return in a function, slang reads the RTL as written.
export SYNTH_HDL_FRONTEND = slang

# FLOORPLAN
# Synthesis gives about 650 cells and 8700 um2. At 35% the core is about 156 um square, which
# leaves room for the hold buffers, and the die stays under 200 um on a side with the
# platform's 17.5 um margin for the supply ring.
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY   = 0.60

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# CLOCK TREE
# The Liberty fanout limit of 8 binds the tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
# The platform's own tracks miss the cell grid.
export MAKE_TRACKS   = $(CONFIG_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(CONFIG_DIR)/fastroute.tcl

# Fill, no decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
