# ============================================================================
# config.mk                     stock sky130hd flow settings of sar_cal
# ============================================================================

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------
export DESIGN_NAME        = sar_cal
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(abspath $(FLOW_DIR)/../rtl/sar_cal.sv)
export SDC_FILE           = $(FLOW_DIR)/sar_cal.sdc
export SYNTH_HDL_FRONTEND = slang

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
# Both Liberty views lie outside the channel's supply and temperature range
# (1.71 to 1.89 V, -20 to 70 C), so they bound it.
LIB_DIR                = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES  = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ----------------------------------------------------------------------------
# Floorplan and repair
# ----------------------------------------------------------------------------
export DIE_AREA               = 0 0 80 80
export CORE_AREA              = 10 10 70 70
export PLACE_DENSITY          = 0.5
export HOLD_SLACK_MARGIN      = 0.1
export OR_SEED                = 1

# The repair after the clock tree runs in POST_CTS_TCL, where the SDC is
# sourced again under a name of its own because SDC_FILE is unset by then.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
export SAR_CAL_SDC            = $(FLOW_DIR)/sar_cal.sdc

# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------
export POST_FINAL_REPORT_TCL  = $(FLOW_DIR)/slack.tcl
