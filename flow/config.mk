# ------------------------------------------------------------------------------
# config.mk  stock OpenROAD flow settings for the CUEVA logic
# ------------------------------------------------------------------------------
export PLATFORM           = asap7
export DESIGN_NAME        = cueva_ctrl
export DESIGN_NICKNAME    = cueva_ctrl

export CUEVA_FLOW         := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES      = $(sort $(wildcard $(CUEVA_FLOW)../rtl/*.sv))
export SDC_FILE           = $(CUEVA_FLOW)cueva_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# corners
# Synthesis maps on the slow Liberty, and every later repair sees both.
export CORNER             = WC
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES     = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN  = 20

# floorplan
export CORE_UTILIZATION   = 40
export CORE_ASPECT_RATIO  = 1
export CORE_MARGIN        = 2
export PLACE_DENSITY      = 0.45
