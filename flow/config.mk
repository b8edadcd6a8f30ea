export DESIGN_NAME     = trim_loader
export DESIGN_NICKNAME = trim_loader
export PLATFORM        = sky130hd

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

export VERILOG_FILES      = $(FLOW_DIR)../rtl/trim_loader.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)constraint.sdc

# slow and fast corners, both repaired and both reported
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES    = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

export POST_FINAL_REPORT_TCL = $(FLOW_DIR)corner_slack.tcl

# die
export DIE_AREA       = 0 0 50 50
export CORE_AREA      = 5.06 5.44 44.62 43.52
export PLACE_DENSITY  = 0.5

export NUM_CORES ?= 2
