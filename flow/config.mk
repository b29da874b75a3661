export DESIGN_NAME = sbpa_seq
export PLATFORM    = sky130hd

export PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/sbpa_seq.sv
export SDC_FILE      = $(PROJECT_ROOT)/flow/sbpa_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# timing corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# floorplan
export DIE_AREA  = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.74 54.4
export PLACE_DENSITY = 0.35
