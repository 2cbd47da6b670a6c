# ---------------------------------------------------------------------------
# config.mk           ORFS settings for the test logic
# ---------------------------------------------------------------------------

export DESIGN_NAME     = testmode
export DESIGN_NICKNAME = testmode
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(AWAROT_ROOT)/rtl/testmode.sv
export SDC_FILE           = $(AWAROT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60

# Slow and fast corners, repaired together
export LIB_DIR        = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export SETUP_SLACK_MARGIN = 0.10
export HOLD_SLACK_MARGIN  = 0.10
export TNS_END_PERCENT    = 100
