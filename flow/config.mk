# Self-test sequencer on sky130hd

FLOW_SOURCE := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = selftest_sequencer
export PLATFORM    = sky130hd

export VERILOG_FILES = $(FLOW_SOURCE)/../rtl/selftest_sequencer.sv
export SDC_FILE      = $(FLOW_SOURCE)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Repair at both corners
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Small floorplan
export CORE_UTILIZATION = 30
export CORE_MARGIN      = 2

# Fixed detailed-route seed
export OR_SEED = 42
