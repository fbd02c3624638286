# ------------------------------------------------------------------------------
# config.mk   stock flow settings of the controller
# ------------------------------------------------------------------------------

FLOW_DESIGN_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
PROJECT_ROOT    := $(abspath $(FLOW_DESIGN_DIR)/../..)
KIT_LIB_DIR      = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = bgr_ctrl
export DESIGN_NICKNAME = bgr_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/bgr_ctrl.sv
export SDC_FILE           = $(FLOW_DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export ABC_AREA           = 1

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
# The macro runs from 1.62 to 1.98 V and -20 to 85 C. The kit has no fast
# view above 1.95 V, so the fast corner is slightly slower than the supply
# allows, which the 5% early derate of the SDC covers.
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES    = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------
export CORE_UTILIZATION = 55
export PLACE_DENSITY    = 0.75
export CORE_MARGIN      = 2

# conb_1 beside some cells breaks the kit's npc.2 spacing rule, so it is
# padded before every legalisation.
export PRE_DETAIL_PLACE_TCL = $(FLOW_DESIGN_DIR)/pad_tie.tcl
export PRE_CTS_TCL          = $(FLOW_DESIGN_DIR)/pad_tie.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DESIGN_DIR)/pad_tie.tcl
