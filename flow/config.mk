# Trim register on ihp-sg13g2, for the stock ORFS flow
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = trimreg
export DESIGN_NICKNAME = trimreg
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)/../rtl/trimreg.sv
export SDC_FILE = $(FLOW_DIR)/trimreg.sdc
export SYNTH_HDL_FRONTEND = slang

# Corners at the ends of the dvdd range
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# The Liberty fanout limit of 8 holds on the clock tree as well
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Hooks that flow/run.py writes into its work folder
export MAKE_TRACKS = $(WORK_HOME)/hooks/tracks.tcl
export FASTROUTE_TCL = $(WORK_HOME)/hooks/fastroute.tcl
export POST_FINAL_REPORT_TCL = $(WORK_HOME)/hooks/corners.tcl

# Fill goes in after detailed routing here, and the decap cells' Metal1 would
# meet the routes, so only plain fillers are used.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
