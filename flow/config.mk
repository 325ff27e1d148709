# ============================================================================
# config.mk                    OpenROAD flow settings for slice_ctrl
# ============================================================================

PROJECT_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ---------------------------------------------------------------- design
export DESIGN_NAME        = slice_ctrl
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(PROJECT_DIR)/rtl/slice_ctrl.sv
export SDC_FILE           = $(PROJECT_DIR)/flow/slice_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# ---------------------------------------------------------------- synthesis
# The SDC's period is in ns, which the flow would pass to ABC as ps.
export ABC_CLOCK_PERIOD_IN_PS = 200000
export ABC_AREA               = 1

# ---------------------------------------------------------------- corners
# Every stage repairs and reports at both corners. The typical Liberty of
# the platform serves synthesis only.
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES    = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# ---------------------------------------------------------------- floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.45

# Two free sites beside every cell in global placement and one in detailed
# placement leave the router room at the pins. Pin access then takes about
# a third less time, and routing converges in fewer passes.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# ---------------------------------------------------------------- placement
export PRE_DETAIL_PLACE_TCL = $(PROJECT_DIR)/flow/padding.tcl
export PRE_CTS_TCL          = $(PROJECT_DIR)/flow/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(PROJECT_DIR)/flow/padding.tcl
