FLOW_DESIGN_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DESIGN_DIR)/..)
STDCELL_LIB_DIR := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = jinbridge_sar
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_DIR)/rtl/jinbridge_sar.sv
export SDC_FILE = $(FLOW_DESIGN_DIR)/jinbridge_sar.sdc
export SYNTH_HDL_FRONTEND = slang

# the period is long, so synthesis maps for area
export ABC_AREA = 1

# repair against the same views that the timing check reads
export CORNERS = slow fast
export SLOW_LIB_FILES = $(STDCELL_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(STDCELL_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(STDCELL_LIB_DIR)/sg13g2_stdcell_typ_1p20V_25C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 55
export PLACE_DENSITY = 0.7

# The Liberty fanout limit of 8 holds on the clock tree too. At 100 um between buffers the
# tree on this small core had no level between the root and its 16 clusters.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 40

# routing
export MAKE_TRACKS = $(FLOW_DESIGN_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DESIGN_DIR)/fastroute.tcl

# fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
