# -----------------------------------------------------------------------------
# config.mk    ORFS design settings for weimod_ctrl
# -----------------------------------------------------------------------------

# WEIMOD_ROOT is the project's root, set by run_flow.py.

export DESIGN_NAME   = weimod_ctrl
export PLATFORM      = sky130hd
export VERILOG_FILES = $(WEIMOD_ROOT)/rtl/weimod_ctrl.sv
export SDC_FILE      = $(WEIMOD_ROOT)/flow/weimod_ctrl.sdc

# =============================================================================
# Corners
# =============================================================================

# ss_n40C_1v60 is the slower of the two slow views at 1.60 V (cells slow down
# when cold at this supply), and ff_n40C_1v95 has the shortest clock-to-Q of
# the fast views, which sets the hold checks. The fast view stops at 1.95 V,
# below the 1.98 V top of the supply range, and the 0.2 ns hold margin also
# covers that step.
SC_HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(SC_HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES    = $(SC_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.2

# =============================================================================
# Floorplan
# =============================================================================

# The core leaves room for about 200 cells and holds two straps of the stock
# power grid in each direction.
export DIE_AREA      = 0 0 70 70
export CORE_AREA     = 5 5 65 65
export PLACE_DENSITY = 0.5

# =============================================================================
# Step hooks
# =============================================================================

export PRE_DETAIL_PLACE_TCL  = $(WEIMOD_ROOT)/flow/conb_padding.tcl
export PRE_CTS_TCL           = $(WEIMOD_ROOT)/flow/conb_padding.tcl
export PRE_GLOBAL_ROUTE_TCL  = $(WEIMOD_ROOT)/flow/conb_padding.tcl
export POST_FINAL_REPORT_TCL = $(WEIMOD_ROOT)/flow/corner_slack.tcl
