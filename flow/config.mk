export DESIGN_NAME     = tultank_seq
export DESIGN_NICKNAME = tultank_seq
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(TULTANK_ROOT)/rtl/tultank_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(TULTANK_ROOT)/flow/constraint.sdc
export ABC_AREA           = 1

# CORNERS
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.05

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 45
export PLACE_DENSITY    = 0.65

# CLOCK TREE
# Liberty's fanout limit of 8 binds the tree as well
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
# Tracks on the cells' own grid and a lighter layer adjustment cut routing time
export MAKE_TRACKS   = $(TULTANK_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(TULTANK_ROOT)/flow/fastroute.tcl

# Decap cells break rule M1.b in the kit's deck, so fill with filler cells alone
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
