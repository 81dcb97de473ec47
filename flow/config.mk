# Sequencer through the stock flow
export DESIGN_NAME = vga_seq
export PLATFORM    = ihp-sg13g2

SEQUENCER_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))

export VERILOG_FILES = $(abspath $(SEQUENCER_FLOW)/../rtl/vga_seq.sv)
export SDC_FILE      = $(SEQUENCER_FLOW)/constraint.sdc

# Corners for repair and timing
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
# The core is wide enough for the platform grid's TopMetal straps (75.6 um pitch, 13.6 um offset),
# and the die leaves the 17.5 um margin that its power ring needs.
export DIE_AREA  = 0 0 120 120
export CORE_AREA = 20 20 100 100
export PLACE_DENSITY = 0.5

# Clock tree
# Liberty's fanout limit of 8 binds the tree's leaves as well as the data nets.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing grid
export MAKE_TRACKS   = $(SEQUENCER_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(SEQUENCER_FLOW)/fastroute.tcl

# Filler cells
# Only the filler cells are listed, because decap cells break rule M1.b of the kit's full DRC deck.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
