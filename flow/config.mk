# ORFS configuration of sar_cal on sky130hd

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = sar_cal
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/sar_cal.sv $(PROJECT_ROOT)/rtl/sar_cal_select.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/sar_cal.sdc

# Timing corners
# The kit's slow view is at 1.60 V and 100 C, below the specification's
# 1.71 V, and its fast view at 1.95 V and -40 C, above its 1.89 V.
KIT_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 30
export NUM_CORES = 2

# Pins on the top and bottom edges only (met2). On the side edges the router
# met the met3 pin shapes with notches of 25 nm, which KLayout flags as m3.2.
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*
