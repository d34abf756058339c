# seq through the stock flow on sky130hd
SEQ_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
SEQ_ROOT     := $(abspath $(SEQ_FLOW_DIR)/../..)
KIT_LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = seq
export DESIGN_NICKNAME = seq
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(SEQ_ROOT)/rtl/seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(SEQ_FLOW_DIR)/constraint.sdc

# corners
# The stock flow repairs only the corner it reads, so it gets both of ours.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# floorplan
# About 50 cells and 50 pins: the pins set the die rather than the cells.
export DIE_AREA   = 0 0 60 60
export CORE_AREA  = 5 5 55 55
export PLACE_DENSITY = 0.5

# delay cell
export PRE_FLOORPLAN_TCL = $(SEQ_FLOW_DIR)/keep_delay.tcl
export PRE_PDN_TCL       = $(SEQ_FLOW_DIR)/free_delay.tcl
export POST_PDN_TCL      = $(SEQ_FLOW_DIR)/keep_delay.tcl

# clock and ports
# The output cells take the outputs straight from the gates and flops, since a port buffer
# would add about 0.2 ns at the slow corner to every delay that the bridges budget.
export PRE_CTS_TCL       = $(SEQ_FLOW_DIR)/cts_pre.tcl
export BUFFER_PORTS_ARGS = -inputs
