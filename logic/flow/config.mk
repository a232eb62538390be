# dq_logic through the kit's stock OpenROAD flow (ASAP7), read by $FLOW_HOME/Makefile.
# logic/flow/run.sh passes this file as DESIGN_CONFIG; FLOW_DIR is the folder of this file.

export PLATFORM     = asap7
export DESIGN_NAME  = dq_logic
export DESIGN_NICKNAME = dq_logic

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(sort $(wildcard $(FLOW_DIR)/../rtl/*.sv))
export VERILOG_TOP_PARAMS = WIDTH 16
export SDC_FILE     = $(FLOW_DIR)/dq_logic.sdc

# synthesis maps against the slow Liberty; timing and repair at the slow and fast corners
export CORNER         = WC
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# the repair aims 20 ps past the SDC's own hold margin, so the routed block keeps positive hold slack
export HOLD_SLACK_MARGIN = 20
export SETUP_SLACK_MARGIN = 0

export CORE_UTILIZATION = 50
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.60

# per clock and corner worst slack, written beside the flow's own reports
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/clock_slack.tcl
