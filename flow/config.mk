# metsdd_seq on the stock ORFS flow, IHP SG13G2 1.2 V cells
SEQ_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME     = metsdd_seq
export DESIGN_NICKNAME = metsdd_seq
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(SEQ_DIR)/../rtl/metsdd_seq.sv
export SDC_FILE           = $(SEQ_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# timing corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# floorplan
# A 45 um core stopped the power grid (PDN-0185), so the core is 100 um square although the cells
# need far less.
export DIE_AREA   = 0 0 140 140
export CORE_AREA  = 20 20 120 120
export PLACE_DENSITY = 0.7

# routing tracks on the cells' grid
export MAKE_TRACKS   = $(SEQ_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(SEQ_DIR)/fastroute.tcl

# Decap cells hold devices that leak in power-down, so only empty fill is placed.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# The outputs drive the level shifters a few microns away, so port buffers would only add leakage.
export DONT_BUFFER_PORTS = 1

# clock tree
# The tree is built on gated_clk alone. A tree on clk, ahead of the gate, toggles through the
# power-down, and with its balancing buffers it doubled the routed sequencer's power-down current
# on the kit's cell SPICE at ff, 1.32 V, 70 C. At 2 MHz the latch and AND gate need no balancing.
# Clusters of 8 keep to the Liberty fanout limit.
export CTS_ARGS = -clk_nets gated_clk -sink_clustering_enable -sink_clustering_size 8 \
  -distance_between_buffers 100 -repair_clock_nets -buf_list {sg13g2_buf_1 sg13g2_buf_2} \
  -root_buf sg13g2_buf_2 -dont_use_dummy_load
