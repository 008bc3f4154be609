# tot_counter through the stock OpenROAD flow on sky130hd (bench/tot_flow.py runs it)

TOT_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
TOT_ROOT := $(abspath $(TOT_FLOW_DIR)/../..)
TOT_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = tot_counter
export DESIGN_NICKNAME = tot_counter
export PLATFORM = sky130hd

export VERILOG_FILES = $(TOT_ROOT)/rtl/tot_counter.sv
export SDC_FILE = $(TOT_FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# repair at both ends of the range: vdd_logic at 1.6 V hot and 1.95 V cold
export CORNERS = slow fast
export SLOW_LIB_FILES = $(TOT_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(TOT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.2
export SETUP_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
