# bk_ctrl on sky130hd through the stock flow (flow/run_flow.sh sets BOBKEY_ROOT)
export DESIGN_NAME     = bk_ctrl
export DESIGN_NICKNAME = bk_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(BOBKEY_ROOT)/rtl/bk_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(BOBKEY_ROOT)/flow/bk_ctrl.sdc
export BK_SDC             = $(BOBKEY_ROOT)/flow/bk_ctrl.sdc

# VDDD runs from 1.60 to 1.95 V at 0 to 70 C
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export CORE_UTILIZATION  = 40
export HOLD_SLACK_MARGIN = 0.2

# timing repair after the clock tree, with the tree's own latencies
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(BOBKEY_ROOT)/flow/post_cts.tcl

# Global placement without its timing- and routability-driven passes: they took 43 of the flow's 230 CPU
# seconds, and without them the routed design has no violation and the same slacks within 0.02 ns.
export GPL_TIMING_DRIVEN      = 0
export GPL_ROUTABILITY_DRIVEN = 0
