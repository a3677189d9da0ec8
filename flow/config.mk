# ---------------------------------------------------------------------------
# config.mk -- stock ORFS run of stim_fsm on sky130hd
# ---------------------------------------------------------------------------

FLOW_SOURCE := $(abspath $(dir $(DESIGN_CONFIG)))
HD_LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME        = stim_fsm
export DESIGN_NICKNAME    = stim_fsm
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(FLOW_SOURCE)/../rtl/stim_fsm.sv
export SDC_FILE           = $(FLOW_SOURCE)/stim_fsm.sdc
export SYNTH_HDL_FRONTEND = slang

# Timing corners
# Together they bracket the core supply of 1.45 to 1.65 V over 0 to 70 C.
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(HD_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v44.lib
export FAST_LIB_FILES     = $(HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v65.lib
export HOLD_SLACK_MARGIN  = 0.1

# Floorplan
# The die is given outright, not from a utilization, so that the stock power
# grid (met4 and met5 straps at a 27 um pitch) has two straps each way.
export DIE_AREA           = 0 0 70 70
export CORE_AREA          = 5.52 5.44 64.4 64.6
export PLACE_DENSITY      = 0.45

export OR_SEED            = 1
