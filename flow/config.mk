# ------------------------------------------------------------------------------
# config.mk  CUNA frame sequencer through the stock ORFS flow, sky130hd
# ------------------------------------------------------------------------------

SEQ_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
SEQ_ROOT     := $(patsubst %/,%,$(dir $(SEQ_FLOW_DIR)))

ifeq ($(strip $(PDK_ROOT)),)
  $(error PDK_ROOT is not set: the slow and fast Liberty come from the kit)
endif

export DESIGN_NAME     = cuna_seq
export DESIGN_NICKNAME = cuna_seq
export PLATFORM        = sky130hd

# SystemVerilog through Yosys's slang front end
export VERILOG_FILES      = $(SEQ_ROOT)/rtl/cuna_seq.sv
export SYNTH_HDL_FRONTEND = slang

# Clock: 1000 ns (1 MHz) unless the sweep says otherwise. The SDC reads the
# same variable; ABC gets the period in ps, not the first number in the SDC.
export SEQ_PERIOD_NS          ?= 1000
export ABC_CLOCK_PERIOD_IN_PS := $(shell awk 'BEGIN { printf "%d", $(SEQ_PERIOD_NS) * 1000 }')
export SDC_FILE                = $(SEQ_FLOW_DIR)/constraint.sdc
# SDC_FILE is unset by the time the clock tree stage runs; post_cts.tcl reads this
export SEQ_SDC_FILE            = $(SEQ_FLOW_DIR)/constraint.sdc

# Repair at both corners, not the typical one alone
SEQ_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SEQ_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SEQ_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Port budgets follow the tree: repair after it in POST_CTS_TCL, with the SDC
# read again once ::clock_tree_built is set
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(SEQ_FLOW_DIR)/post_cts.tcl

# conb_1 beside some cells breaks npc.2: pad it before each legalisation
export SEQ_PADDING_TCL                  = $(SEQ_FLOW_DIR)/conb_padding.tcl
export PRE_DETAIL_PLACE_TCL             = $(SEQ_PADDING_TCL)
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(SEQ_PADDING_TCL)
export PRE_CTS_TCL                      = $(SEQ_PADDING_TCL)
export PRE_GLOBAL_ROUTE_TCL             = $(SEQ_PADDING_TCL)

# A small die: about 170 cells before taps and fill (74.4 um square)
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.55
export TNS_END_PERCENT  = 100
