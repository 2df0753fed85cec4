export DESIGN_NAME = revku_cal
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = rtl/revku_cal.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = flow/revku_cal.sdc
export ABC_CLOCK_PERIOD_IN_PS = 10000

# FLOORPLAN
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = flow/tracks.tcl

# TIMING REPAIR
# The stock flow repairs one corner unless it is given both.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# CLOCK TREE
# Liberty's fanout limit of 8 binds the clock nets too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
export FASTROUTE_TCL = flow/fastroute.tcl

# Decap cells carry Metal1 inside the row and the fill goes in after detailed routing, so only plain fillers are used.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
