FLOW_DIR := $(realpath $(dir $(DESIGN_CONFIG)))

export PLATFORM = asap7
export DESIGN_NAME = rx_digital
export VERILOG_FILES = $(sort $(wildcard $(FLOW_DIR)/../rtl/*.sv))
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# super-low-threshold cells, because the adaptation loops do not close at 625 MHz on the regular ones
export ASAP7_USE_VT = SLVT

# synthesis at the slow corner, repair at both
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

export CORE_UTILIZATION = 45
export PLACE_DENSITY = 0.60
export CORE_MARGIN = 2

# timing repair in a hook of the project's after the clock tree, and none after global routing,
# because the margins left at placement cover the routed parasitics
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/repair.tcl
export SKIP_INCREMENTAL_REPAIR = 1
export SETUP_SLACK_MARGIN = 50
export HOLD_SLACK_MARGIN = 20
export TNS_END_PERCENT = 100
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corners.tcl
