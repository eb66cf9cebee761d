SEQUENCER_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
SEQUENCER_ROOT := $(abspath $(SEQUENCER_FLOW)/../..)
SEQUENCER_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__

export DESIGN_NAME = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = $(SEQUENCER_ROOT)/rtl/sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(SEQUENCER_FLOW)/constraint.sdc
# SDC_FILE is erased before clock tree synthesis
export SEQUENCER_SDC = $(SDC_FILE)
# The flow would read the SDC's period in ns as picoseconds.
export ABC_CLOCK_PERIOD_IN_PS = 100000
# Half adders from the kit's map make the 5-bit counter larger.
export ADDER_MAP_FILE :=

# Timing repair at both corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SEQUENCER_LIB)ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SEQUENCER_LIB)ff_n40C_1v95.lib
# Hold is repaired on estimated parasitics, so it keeps a margin for the routed ones.
export HOLD_SLACK_MARGIN = 0.1

# A 40 um core holds two straps of the kit's grid on met4 and met5.
export DIE_AREA = 0 0 50 50
export CORE_AREA = 5 5 45 45

# Hooks
export PRE_DETAIL_PLACE_TCL = $(SEQUENCER_FLOW)/padding.tcl
export PRE_CTS_TCL = $(SEQUENCER_FLOW)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(SEQUENCER_FLOW)/padding.tcl
# The stock repair after the tree would keep the ideal output budgets, so post_cts.tcl repairs instead.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SEQUENCER_FLOW)/post_cts.tcl
