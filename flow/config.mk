# Sequencer on sky130hd, run by flow/run.sh from the stock flow's Makefile

export DESIGN_NAME = caber_sequencer
export DESIGN_NICKNAME = caber_sequencer
export PLATFORM = sky130hd

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(CABER_ROOT)/rtl/caber_sequencer.sv
export SDC_FILE = $(CABER_ROOT)/flow/constraint.sdc

# The flow unsets SDC_FILE before clock tree synthesis, so the later steps find it here.
export CABER_SDC = $(CABER_ROOT)/flow/constraint.sdc

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# slow and fast corners, both repaired
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN = 0.1

# timing repair after the tree, against the propagated clock
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(CABER_ROOT)/flow/post_cts.tcl

# tie cells padded at every legalisation
export PRE_DETAIL_PLACE_TCL = $(CABER_ROOT)/flow/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(CABER_ROOT)/flow/padding.tcl
export PRE_CTS_TCL = $(CABER_ROOT)/flow/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(CABER_ROOT)/flow/padding.tcl

export POST_FINAL_REPORT_TCL = $(CABER_ROOT)/flow/slack.tcl
