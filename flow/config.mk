# ft_controller on sky130hd

FT_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
FT_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = ft_controller
export DESIGN_NICKNAME = ft_controller
export PLATFORM = sky130hd

export VERILOG_FILES = $(FT_FLOW_DIR)/../rtl/ft_controller.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FT_FLOW_DIR)/ft_controller.sdc

# The stock flow repairs one corner unless it is given both
export CORNERS = slow fast
export SLOW_LIB_FILES = $(FT_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(FT_LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 30
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.5

# Timing is repaired once the tree is built, from POST_CTS_TCL. SDC_FILE is unset by then, so the
# SDC is passed again under a name of its own.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FT_FLOW_DIR)/post_cts.tcl
export FT_SDC_FILE = $(SDC_FILE)
