# tm_decoder in the stock OpenROAD flow for ihp-sg13g2

PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME = tm_decoder
export DESIGN_NICKNAME = tm_decoder
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/tm_decoder.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc

# corners
# The slow library is 1.08 V at 125 C and the fast one 1.32 V at -40 C, the ends of the voter's range.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05
export POST_FINAL_REPORT_TCL = $(PROJECT_ROOT)/flow/corner_slack.tcl

# floorplan
# The stock power grid puts TopMetal straps 75.6 um apart from 13.6 um in, so the core is far larger than
# the decoder's cells need.
export DIE_AREA = 0 0 100 100
export CORE_AREA = 20 20 80 80
export PLACE_DENSITY = 0.6

# Fill has no decap cells. The routed Verilog leaves physical-only cells out, and without decaps it still
# holds every device of the layout.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
