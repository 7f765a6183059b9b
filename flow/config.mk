# The control logic on ASAP7 LVT cells through the stock ORFS flow.
FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

export PLATFORM     = asap7
export DESIGN_NAME  = autssp_logic
export VERILOG_FILES = $(sort $(wildcard $(FLOW_DIR)../rtl/*.sv))
export SDC_FILE     = $(FLOW_DIR)autssp_logic.sdc

# read_slang, built into Yosys
export SYNTH_HDL_FRONTEND = slang

export ASAP7_USE_VT   = LVT
export CORNER         = WC
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.5
export GPL_TIMING_DRIVEN     = 0
export GPL_ROUTABILITY_DRIVEN = 0
export HOLD_SLACK_MARGIN = 10

# SDC_FILE is gone by the time the tree is built
export AUTSSP_SDC = $(SDC_FILE)
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)post_cts.tcl

# slack at each corner and unrouted nets, beside the flow's own reports
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)bench_report.tcl
