flow := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))

export DESIGN_NAME = tuner
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(flow)/../rtl/tuner.sv
export SDC_FILE = $(flow)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The state register stays binary. A one-hot code can power up in a state that reset never leaves.
export SYNTH_ARGS = -nofsm

# timing at both corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export OR_SEED = 1

# floorplan
# The power ring needs a core of about 100 um, which leaves the block at low density.
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.5

# clock tree
# Liberty's fanout limit of 8 binds the tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing
export MAKE_TRACKS = $(flow)/tracks.tcl
export FASTROUTE_TCL = $(flow)/fastroute.tcl

# fill without decap cells, which break rule M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
