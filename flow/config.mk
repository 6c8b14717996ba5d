# ============================================================================
# config.mk    ORFS design configuration of the SAR logic
# ============================================================================

FLOW_SOURCE := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PDK_ROOT    ?= /opt/pdk
HD_LIBERTY  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------

export DESIGN_NAME        = saflo_sar
export PLATFORM           = sky130hd
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(FLOW_SOURCE)/../rtl/saflo_sar.sv
export SDC_FILE           = $(FLOW_SOURCE)/saflo_sar.sdc

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

# Repair sees both Liberty corners, not the typical one alone
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(HD_LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(HD_LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ----------------------------------------------------------------------------
# Floorplan, placement and repair
# ----------------------------------------------------------------------------

export CORE_UTILIZATION   = 35
export PLACE_DENSITY      = 0.55
export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN  = 0.15
export TNS_END_PERCENT    = 100

# Other work shares the machine
export NUM_CORES          = 2
