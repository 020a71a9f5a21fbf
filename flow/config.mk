SEQUENCER_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
SEQUENCER_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = $(SEQUENCER_FLOW)/../rtl/sequencer.sv
# Yosys's own reader (SYNTH_HDL_FRONTEND left empty), because read_slang refuses the sequencer's
# second asynchronous clear; the two clears map onto one flop reset through an and2
export SDC_FILE = $(SEQUENCER_FLOW)/sequencer.sdc

# slow and fast repaired together
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SEQUENCER_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SEQUENCER_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.2

# floorplan
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.55
