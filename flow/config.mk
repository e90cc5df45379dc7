export DESIGN_NAME = sequencer
export PLATFORM    = sky130hd

SEQUENCER_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
SEQUENCER_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export VERILOG_FILES      = $(SEQUENCER_FLOW)/../rtl/sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(SEQUENCER_FLOW)/constraint.sdc

# SDC_FILE is unset by the time POST_CTS_TCL runs
export SEQUENCER_SDC = $(SDC_FILE)

# Both views lie outside the 1.7 V to 1.9 V, -40 C to 85 C range. At 1.60 V the cells are slower
# cold than at 100 C (temperature inversion), so ss_n40C_1v60 bounds the slow end.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SEQUENCER_LIBS)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SEQUENCER_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export DIE_AREA      = 0 0 40 40
export CORE_AREA     = 5.52 5.44 34.5 35.36
export PLACE_DENSITY = 0.5

# timing repair after the clock tree, with the port budgets measured on the tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(SEQUENCER_FLOW)/post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.1
