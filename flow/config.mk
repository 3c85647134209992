# ----------------------------------------------------------------------------
# config.mk
# Calibration logic in the stock sky130hd flow
# ----------------------------------------------------------------------------

FLOW_SOURCE := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
HD_LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------

export DESIGN_NAME        = bias_calibration
export DESIGN_NICKNAME    = bias_calibration
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(FLOW_SOURCE)/../rtl/bias_calibration.sv
export SDC_FILE           = $(FLOW_SOURCE)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(HD_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

# The stock grid starts its met4 and met5 straps 13.6 um into the core and
# repeats them every 27 um, so a 40 um core holds one of each.
export DIE_AREA           = 0 0 60 60
export CORE_AREA          = 10 10 50 50
