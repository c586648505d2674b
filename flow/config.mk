# Stock OpenROAD flow for the trim logic on ihp-sg13g2
export DESIGN_NAME = titrim_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(TITRIM_ROOT)/rtl/titrim_ctrl.sv
export SDC_FILE = $(TITRIM_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6
export USE_FILL = 1

export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cells' grid and a lighter global route, which cut detailed routing time
export MAKE_TRACKS = $(TITRIM_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(TITRIM_ROOT)/flow/fastroute.tcl
