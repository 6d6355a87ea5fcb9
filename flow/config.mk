export DESIGN_NAME = wake_sequencer
export PLATFORM = sky130hd

SEQUENCER_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export VERILOG_FILES = $(SEQUENCER_FLOW)/../rtl/wake_sequencer.sv
export SDC_FILE = $(SEQUENCER_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.06 5.44 54.74 54.4
export PLACE_DENSITY = 0.4

# slow and fast corners
# both sit at -40 C: at 1.60 V the slow view is slower cold than hot, and hold is tightest in the cold fast view
SKY130_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# timing repair after the tree
# SDC_FILE is unset by then, so the post-tree step finds the constraints under a name of its own
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SEQUENCER_FLOW)/post_cts.tcl
export SEQUENCER_SDC = $(SDC_FILE)

export NUM_CORES = 2
