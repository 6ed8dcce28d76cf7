export DESIGN_NAME = onez_seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/onez_seq.sv
export SDC_FILE = $(DESIGN_DIR)/onez_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# floorplan
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.6

# both Liberty corners in every timing repair
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.2

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cell grid (0.48 um sites, 3.78 um rows)
export MAKE_TRACKS = $(DESIGN_DIR)/tracks.tcl
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl

# no decap cells in the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# plain global placement
export GPL_TIMING_DRIVEN = 0
export GPL_ROUTABILITY_DRIVEN = 0

# Pins are kept off the left and right edges. There a pin met the rail vias of the
# power ring and left one Metal3 spacing violation that took the router 3 minutes.
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*
