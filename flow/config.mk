# gain_ctrl on sky130hd

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME = gain_ctrl
export DESIGN_NICKNAME = gain_ctrl
export PLATFORM = sky130hd

# read the SystemVerilog with slang
export VERILOG_FILES = $(FLOW_DIR)/../rtl/gain_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# Timing corners
# The kit has no Liberty at 1.62 or 1.98 V. At 1.60 V its ss cells are slower at -40 C than at
# 100 C, and at 1.95 V its ff cells are faster at 100 C than at -40 C, so those two files are
# taken. Each lies at or beyond its edge of the range, except the 30 mV short of 1.98 V.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# worst slack of each corner, for the bench
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl

# Floorplan
# A fixed die, so that the block holds at least one power stripe on met4 and on met5, whose
# pitches are 27.14 and 27.2 um.
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.74 54.4
export PLACE_DENSITY = 0.35
