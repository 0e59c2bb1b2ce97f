# =============================================================================
# config.mk: glemira_ctrl on sky130hd, stock OpenROAD flow settings
# =============================================================================

export DESIGN_NAME     = glemira_ctrl
export DESIGN_NICKNAME = glemira_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(GLEMIRA_ROOT)/rtl/glemira_ctrl.sv
export SDC_FILE           = $(GLEMIRA_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ---------------------------------------------------------------- corners
# The flow repairs only the corners it loads, so both are given. At 1.60 V
# the cold ss library is the slower one (22.26 against 22.52 ns of setup
# slack on this block).
LIBERTY_DIR           = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# The final report gives only the worst slack over both corners, so each
# corner's is written beside it.
export POST_FINAL_REPORT_TCL = $(GLEMIRA_ROOT)/flow/corner_slacks.tcl

# ---------------------------------------------------------------- floorplan
# The cells fill about a quarter of this core, which is set by hand so that
# it holds three met4 and met5 straps of the power grid (pitch 27.1 um).
export DIE_AREA  = 0 0 80 80
export CORE_AREA = 5 5 75 75

export NUM_CORES = 1
