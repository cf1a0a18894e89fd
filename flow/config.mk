# OpenROAD flow scripts configuration of the self-test controller, run by flow/bist_flow.tcl

BIST_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
BIST_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = bist
export DESIGN_NICKNAME = bist
export PLATFORM = sky130hd

export VERILOG_FILES = $(BIST_FLOW_DIR)/../rtl/bist.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(BIST_FLOW_DIR)/constraint.sdc

# The logic runs from the macro's supply (1.62 to 1.98 V, -40 to 105 C). At 1.60 V the
# cold slow corner is the slower one, and the 1.40 V files lie below that range.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(BIST_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(BIST_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.05

# Port budgets count from the built tree, so timing is repaired once the SDC has been
# read again after CTS. SDC_FILE is no longer set there.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(BIST_FLOW_DIR)/post_cts.tcl
export BIST_SDC = $(SDC_FILE)

# The port buffers default to a delay cell, which costs half a nanosecond on the
# half-cycle paths to the macro at the slow corner.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_4

export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6
export NUM_CORES ?= 4
