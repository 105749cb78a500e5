# ==============================================================================
# config.mk  OpenROAD flow settings of the decoder on SG13G2
# ==============================================================================
# FLOW_DIR is the run-time folder under build/ that run.py fills.

export DESIGN_NAME     = decoder
export DESIGN_NICKNAME = decoder
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)/decoder.sv
export SDC_FILE      = $(FLOW_DIR)/decoder.sdc
export SYNTH_HDL_FRONTEND = slang

# ---------------------------------------------------------------- corners
# The flow repairs both corners at once. Sign-off times each alone.
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# ---------------------------------------------------------------- floorplan
# The stock power ring needs a core of about 100 um, 20 um inside the die.
export DIE_AREA  = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.65

# The platform's tracks miss the cell grid, which slows the router threefold.
export MAKE_TRACKS   = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# ---------------------------------------------------------------- clock tree
# Liberty's fanout limit of 8 holds on the clock too. Trees are built only
# under the two clock gates. The free clock reaches the six mode flip-flops
# and both gates, eight sinks within that limit, and a tree there would run
# through standby and draw most of its power.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -distance_between_buffers $(CTS_BUF_DISTANCE) \
                  -sink_clustering_size $(CTS_CLUSTER_SIZE) -clk_nets {input_clk output_clk}

# ---------------------------------------------------------------- finish
# Decap cells break the kit's rule M1.b, so only fill cells are placed.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL   = 1
