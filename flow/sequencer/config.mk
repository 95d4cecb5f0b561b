export DESIGN_NAME = sequencer
export PLATFORM    = sky130hd

SEQUENCER_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
SEQUENCER_LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Sources
export VERILOG_FILES      = $(abspath $(SEQUENCER_DIR)/../../rtl/sequencer.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(SEQUENCER_DIR)/constraint.sdc
# The SDC computes its period, which the flow's own search for the number can't read.
export ABC_CLOCK_PERIOD_IN_PS = 15625

# Corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SEQUENCER_LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SEQUENCER_LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.6

# Clock tree and timing repair
export SKIP_CTS_REPAIR_TIMING = 1
export SEQUENCER_SDC          = $(SDC_FILE)
export SEQUENCER_PADDING_TCL  = $(SEQUENCER_DIR)/padding.tcl
export POST_CTS_TCL           = $(SEQUENCER_DIR)/post_cts.tcl

# Padding before each legalisation
export PRE_DETAIL_PLACE_TCL = $(SEQUENCER_PADDING_TCL)
export PRE_CTS_TCL          = $(SEQUENCER_PADDING_TCL)
export PRE_GLOBAL_ROUTE_TCL = $(SEQUENCER_PADDING_TCL)
