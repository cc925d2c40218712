# keeprail encoder flow settings

export DESIGN_NAME = keeprail_encoder
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(KEEPRAIL_ROOT)/rtl/keeprail_encoder.sv
export SDC_FILE = $(KEEPRAIL_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# repair both Liberty corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.2
export TNS_END_PERCENT = 100

export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6

# Override the platform's tracks, which miss the cells' grid and slow the router.
export MAKE_TRACKS = $(KEEPRAIL_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(KEEPRAIL_ROOT)/flow/fastroute.tcl

# Liberty limits fanout to 8, clock tree included
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Leave decap cells out of the fill, since placed after routing they break the rules.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES = 2
