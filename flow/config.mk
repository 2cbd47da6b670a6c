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
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60

# Slow and fast corners, repaired together
export LIB_DIR        = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Clock tree
# A clkbuf_4 at the root keeps the load on q0 and OUTT near 2 fF of pin, where
# the stock choice (clkbuf_16) puts 7.5 fF on the macro's weak clock drivers.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets \
                  -root_buf sky130_fd_sc_hd__clkbuf_4 \
                  -buf_list {sky130_fd_sc_hd__clkbuf_4 sky130_fd_sc_hd__clkbuf_8}

# Repair margins
export SETUP_SLACK_MARGIN = 0.10
export HOLD_SLACK_MARGIN  = 0.10
export TNS_END_PERCENT    = 100
