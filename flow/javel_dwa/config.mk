# ------------------------------------------------------------------------------
# config.mk   javel_dwa in the stock flow on sky130hd
# ------------------------------------------------------------------------------
export DESIGN_NAME        = javel_dwa
export DESIGN_NICKNAME    = javel_dwa
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(JAVEL_ROOT)/rtl/javel_dwa.sv
export SDC_FILE           = $(JAVEL_ROOT)/flow/javel_dwa/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
# The kit's Liberty stops at 100 C and 1.95 V, so the slow corner is 1.60 V at
# 100 C and the fast one 1.95 V at -40 C, for a 1.62 to 1.98 V supply.
SC_LIB_DIR                = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(SC_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(SC_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ------------------------------------------------------------------------------
# Floorplan and repair
# ------------------------------------------------------------------------------
export CORE_UTILIZATION   = 30
export CORE_ASPECT_RATIO  = 1
export CORE_MARGIN        = 2
export PLACE_DENSITY      = 0.6
export HOLD_SLACK_MARGIN  = 0.1
export TNS_END_PERCENT    = 100
