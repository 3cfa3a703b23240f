FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
LIB_DIR = $(PLATFORM_DIR)/lib

# DESIGN
export DESIGN_NAME = ct_control
export DESIGN_NICKNAME = ct_control
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(PROJECT_DIR)/rtl/ct_control.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# CORNERS
# The flow repairs against both corners, not the platform's typical alone.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# FLOORPLAN
# The platform's power ring needs a core of about 100 um, 20 um inside the die.
export DIE_AREA = 0 0 150 150
export CORE_AREA = 20.16 22.68 129.60 128.52
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 also binds the tree's leaves.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Repair after the tree runs in post_cts.tcl, with the port budgets moved to the tree's mean arrival.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export CT_CONTROL_SDC = $(SDC_FILE)

# FINISH
# Decap cells break rule M1.b, so only fill cells are placed.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL = 1
export OR_SEED = 1
