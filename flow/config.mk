# Code decoder flow

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = code_decoder
export DESIGN_NICKNAME = code_decoder
export PLATFORM = sky130hd

# Sources
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(PROJECT_DIR)/rtl/code_decoder.sv
export SDC_FILE = $(FLOW_DIR)/code_decoder.sdc

# Slow and fast corners
# ss at 1.60 V and ff at 1.95 V are the kit's views nearest the 1.62 to 1.98 V supply.
# At these voltages the cold views are the slower ss and the faster ff.
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Repair hold to 50 ps above zero, so that the flow's last figure keeps a margin.
export HOLD_SLACK_MARGIN = 0.05

# Floorplan
# Twelve cells need little room. A die of two strap pitches leaves space for the eighteen
# pins and for the met4 and met5 straps of the power grid (27 um pitch).
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5 5 55 55
export PLACE_DENSITY = 0.3
