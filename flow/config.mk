# ORFS design configuration of dolma_ctrl on IHP SG13G2 (run by flow/run.sh, never from $FLOW_HOME):
# the stock flow and platform, with the design's own sources, die, corners, margins and clock-tree clustering
DOLMA_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME = dolma_ctrl
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(DOLMA_ROOT)/rtl/dolma_ctrl.sv
export SDC_FILE      = $(DOLMA_ROOT)/flow/dolma_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# a few hundred cells at most: a fixed 160 um square, the ring in the 17.5 um margin
export DIE_AREA  = 0 0 160 160
export CORE_AREA = 20 20 140 140
export PLACE_DENSITY = 0.50

# repair at both corners, not the one typical view
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# nothing else is set: the post-CTS timing repair, the track grid, the global-routing adjustment and
# the fill cells (decaps included) are the platform's own, as ORFS ships them

export OR_SEED = 42
export NUM_CORES ?= 2
