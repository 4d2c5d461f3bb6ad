export DESIGN_NAME = hibsar_ctrl
export PLATFORM = ihp-sg13g2

HIBSAR_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
HIBSAR_RTL := $(abspath $(HIBSAR_FLOW)/../rtl)
STDCELL_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export VERILOG_FILES = $(HIBSAR_RTL)/synchronizer.sv $(HIBSAR_RTL)/clock_gate.sv $(HIBSAR_RTL)/dual_edge_reg.sv $(HIBSAR_RTL)/hibsar_ctrl.sv
export SDC_FILE = $(HIBSAR_FLOW)/hibsar_ctrl.sdc

# the default front end rejects the casts in the RTL
export SYNTH_HDL_FRONTEND = slang

# timing corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05

# floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# clock tree
# Liberty limits every net to a fanout of 8, the clock tree included. The
# smallest clock buffer gives the tree of least power that still meets timing.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export CTS_BUF_LIST = sg13g2_buf_2

# routing
export MAKE_TRACKS = $(HIBSAR_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(HIBSAR_FLOW)/fastroute.tcl

# fillers only, no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

# figures
export POST_FINAL_REPORT_TCL = $(HIBSAR_FLOW)/corner_slack.tcl
