flow_folder := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
liberty_folder := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = urbisk_sequencer
export PLATFORM    = sky130hd

export VERILOG_FILES = $(flow_folder)../rtl/urbisk_sequencer.sv
export SDC_FILE      = $(flow_folder)urbisk_sequencer.sdc

# full SystemVerilog reader
export SYNTH_HDL_FRONTEND = slang

export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# Repair at both corners, not at the platform's typical one. The fast
# corner is the cold one, since at 1.95 V the cells are faster at -40 C
# than at 100 C.
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(liberty_folder)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES  = $(liberty_folder)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

export OR_SEED = 1
