export DESIGN_NAME = sar_ctrl
export PLATFORM = ihp-sg13g2

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export VERILOG_FILES = $(FLOW_DIR)/../rtl/sar_ctrl.sv $(FLOW_DIR)/../rtl/clock_gate.sv $(FLOW_DIR)/../rtl/decision_bit.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# CORNERS
# The stock flow repairs one corner unless it is given both.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# CLOCK GATING
# The stock platform lists the kit's clock gate among the cells not to use. sar_ctrl instantiates
# it by hand (rtl/clock_gate.sv rtl/decision_bit.sv), so the list is set here without it; the rest is the platform's.
override export DONT_USE_CELLS = sg13g2_sighold sg13g2_slgcp_1 sg13g2_dfrbp_2

# Icarus reads an SDF instance path at its dots, so the flattened names join their levels with _.
export SYNTH_HIER_SEPARATOR = _

# FLOORPLAN AND PLACEMENT
# The block is placed beside the analog core, which buffers every port at its boundary,
# so the ports are not buffered again here.
export DONT_BUFFER_PORTS = 1
export CORE_UTILIZATION = 25
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 holds on the tree too, at the leaves and at the root.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
# The tree is built on the free clock only, with the smallest buffers and no delay inserted to
# match the clock gates' own: balancing them put some twenty buf_4 on the free clock (10.2 uW in
# all), and a tree under every gated clock three buffers more for as few as two flip-flops.
# The gated clocks' fanout is then repaired like any net's, and hold like any path's.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -distance_between_buffers $(CTS_BUF_DISTANCE) \
  -sink_clustering_size $(CTS_CLUSTER_SIZE) -no_insertion_delay -buf_list sg13g2_buf_1 -root_buf sg13g2_buf_1 \
  -clk_nets clk -dont_use_dummy_load
# The free clock has six sinks, and the H-tree still splits them over two leaf buffers below its
# root. The hook takes the leaves out, so the root buffer drives the sinks.
export POST_CTS_TCL = $(FLOW_DIR)/cts_leaves.tcl

# ROUTING
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Decap cells are left out of the fill.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
