export PROJECT_ROOT := $(realpath $(dir $(DESIGN_CONFIG))/..)

export DESIGN_NAME     = lumquad_cal
export DESIGN_NICKNAME = lumquad_cal
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/lumquad_cal.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(PROJECT_ROOT)/flow/constraint.sdc
export LUMQUAD_SDC        = $(SDC_FILE)

# CORNERS
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export CORNERS        = slow fast

# SYNTHESIS
export ABC_AREA              = 1
export ABC_CLOCK_PERIOD_IN_PS = 3144654

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.55

# TIMING REPAIR
# Repair after the tree runs in POST_CTS_TCL, once the port delays refer to the built tree.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(PROJECT_ROOT)/flow/post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.1
export TNS_END_PERCENT        = 100

# LEGALIZATION
export PRE_DETAIL_PLACE_TCL = $(PROJECT_ROOT)/flow/tie_padding.tcl
export PRE_CTS_TCL          = $(PROJECT_ROOT)/flow/tie_padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(PROJECT_ROOT)/flow/tie_padding.tcl
