FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
KIT_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# DESIGN
export DESIGN_NAME = sar_logic
export PLATFORM = sky130hd
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(PROJECT_DIR)/rtl/sar_logic.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# CORNERS
# Synthesis maps at typical, and every OpenROAD step times and repairs at both
# corners. The slow view is the one nearest the converter's ss_1v62_m40 corner.
# The fast view is colder than ff_1v98_125 and so binds hold harder.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60

# PORT BUFFERS AND CLOCK TREE
# Left to itself the flow buffers the ports with delay cells and builds the
# tree of 30 flops from eight clkbuf_16, which drew half of the block's power.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_4

# REPAIR
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0
export TNS_END_PERCENT = 100
export MAX_REPAIR_TIMING_ITER = 20

# ROUTING
export OR_SEED = 42
export DETAILED_ROUTE_END_ITERATION = 64
export MAX_REPAIR_ANTENNAS_ITER_GRT = 5
export MAX_REPAIR_ANTENNAS_ITER_DRT = 5

# PADDING OF THE TIE CELL
export PRE_DETAIL_PLACE_TCL = $(FLOW_DIR)/padding.tcl
export PRE_CTS_TCL = $(FLOW_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/padding.tcl
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/padding.tcl

# FIGURES AT EACH CORNER
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/report.tcl
