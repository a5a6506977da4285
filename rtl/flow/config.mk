# ----------------------------------------------------------------------------
# config.mk  ORFS design settings of the code register
# ----------------------------------------------------------------------------
# CODE_REG_ROOT is the project's root, which rtl/flow.sh passes in.

export DESIGN_NAME        = code_reg
export DESIGN_NICKNAME    = code_reg
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(CODE_REG_ROOT)/rtl/code_reg.sv
export SDC_FILE           = $(CODE_REG_ROOT)/rtl/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export NUM_CORES          = 2

# ----------------------------------------------------------------------------
# Timing corners
# ----------------------------------------------------------------------------
# ss at 1.60 V and 100 C, ff at 1.95 V and -40 C, both beyond the filter's
# 1.71 to 1.89 V and -20 to 85 C
SKY130HD_LIB              = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export HOLD_SLACK_MARGIN  = 0.2
export SETUP_SLACK_MARGIN = 0.5
export TNS_END_PERCENT    = 100

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# A fixed 40 um core holds at least one met4 and one met5 supply stripe, whose
# pitch is 27.2 um. The cells take about 330 um2 of it.
export DIE_AREA           = 0 0 50 50
export CORE_AREA          = 5 5 45 45
export PLACE_DENSITY      = 0.50
