export DESIGN_NAME = gurbq_seq
export PLATFORM = sky130hd

export FLOW_SOURCE := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
export PROJECT_ROOT := $(abspath $(FLOW_SOURCE)..)

# SYNTHESIS
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/gurbq_seq.sv
export VERILOG_DEFINES = -D GURBQ_KIT_CELLS
export SDC_FILE = $(FLOW_SOURCE)gurbq_seq.sdc

# CORNERS
# flow/run.sh sets SLOW_LIB_FILES and FAST_LIB_FILES, and times the routed block with the same files.
export CORNERS = slow fast

# FLOORPLAN
export DIE_AREA = 0 0 90 90
export CORE_AREA = 5.52 5.44 84.64 84.32
export PLACE_DENSITY = 0.5

# REPAIR
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# TIE CELL PADDING
export PRE_DETAIL_PLACE_TCL = $(FLOW_SOURCE)padding.tcl
export PRE_CTS_TCL = $(FLOW_SOURCE)padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_SOURCE)padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(FLOW_SOURCE)padding.tcl

# ITERATION LIMITS
export DETAILED_ROUTE_END_ITERATION = 20
export MAX_REPAIR_ANTENNAS_ITER_GRT = 3
export MAX_REPAIR_ANTENNAS_ITER_DRT = 3
