FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
DECODER_ROOT := $(abspath $(FLOW_DIR)/..)
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = test_decoder
export DESIGN_NICKNAME = test_decoder
export PLATFORM = sky130hd

export VERILOG_FILES = $(DECODER_ROOT)/rtl/test_decoder.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/test_decoder.sdc
export DECODER_SDC = $(FLOW_DIR)/test_decoder.sdc

export DONT_USE_CELLS += sky130_fd_sc_hd__lpflow_*

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
export DIE_AREA = 0 0 70 70
export CORE_AREA = 5 5 65 65

# REPAIR
# The flow's repair after the tree is skipped, and post_cts.tcl repeats it
# with the SDC read again over the built tree.
export HOLD_SLACK_MARGIN = 0.05
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# Every legalisation keeps conb_1 a site away from its neighbours (npc.2).
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(FLOW_DIR)/tie_padding.tcl
export PRE_DETAIL_PLACE_TCL = $(FLOW_DIR)/tie_padding.tcl
export PRE_CTS_TCL = $(FLOW_DIR)/tie_padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/tie_padding.tcl

export NUM_CORES ?= 2
