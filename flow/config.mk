# ------------------------------------------------------------------------------
# config.mk  OpenROAD flow settings of phase_seq on sky130hd
# ------------------------------------------------------------------------------

FLOW_DESIGN_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR     := $(abspath $(FLOW_DESIGN_DIR)/..)
HD_LIB_DIR       = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME        = phase_seq
export PLATFORM           = sky130hd

# ------------------------------------------------------------------------------
# sources
# ------------------------------------------------------------------------------
export VERILOG_FILES      = $(PROJECT_DIR)/rtl/phase_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DESIGN_DIR)/phase_seq.sdc

# The flow drops SDC_FILE before clock tree synthesis, and the post-tree
# script reads the constraints again to move the port budgets onto the tree.
export PHASE_SEQ_SDC      = $(SDC_FILE)

# ------------------------------------------------------------------------------
# corners
# ------------------------------------------------------------------------------
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(HD_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Hold is repaired with 0.25 ns in hand, because the flow's single nominal
# extraction is not the one a later sign-off reads at the fast corner.
export HOLD_SLACK_MARGIN  = 0.25
export SETUP_SLACK_MARGIN = 0.1

# ------------------------------------------------------------------------------
# floorplan and placement
# ------------------------------------------------------------------------------
export CORE_UTILIZATION   = 35
export CORE_MARGIN        = 2
export PLACE_DENSITY      = 0.55

# ------------------------------------------------------------------------------
# hooks
# ------------------------------------------------------------------------------
# Repair after the tree is done in POST_CTS_TCL, with the port budgets
# taken from the built tree.
export SKIP_CTS_REPAIR_TIMING           = 1
export POST_CTS_TCL                     = $(FLOW_DESIGN_DIR)/post_cts.tcl
export PRE_DETAIL_PLACE_TCL             = $(FLOW_DESIGN_DIR)/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(FLOW_DESIGN_DIR)/padding.tcl
export PRE_CTS_TCL                      = $(FLOW_DESIGN_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL             = $(FLOW_DESIGN_DIR)/padding.tcl
