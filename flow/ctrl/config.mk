# ==============================================================================
# config.mk   tolvan_ctrl on sky130hd, stock OpenROAD flow
# ==============================================================================

CTRL_DIR  := $(realpath $(dir $(lastword $(MAKEFILE_LIST))))
CTRL_ROOT := $(realpath $(CTRL_DIR)/../..)
KIT_LIB   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

export DESIGN_NAME        = tolvan_ctrl
export DESIGN_NICKNAME    = tolvan_ctrl
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(CTRL_ROOT)/rtl/tolvan_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(CTRL_DIR)/constraint.sdc

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

# Kit views just outside the 1.62 to 1.98 V supply. At 1.60 V the cold ss view
# is slower than the hot one (0.35 ns less setup slack here), so it is the slow corner.
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES     = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN  = 0.1

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------

export DIE_AREA           = 0 0 60 60
export CORE_AREA          = 5.52 5.44 54.74 54.4
export PLACE_DENSITY      = 0.5
