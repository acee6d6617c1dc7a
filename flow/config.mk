FLOW_SOURCE := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
KIT_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = bagel_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_SOURCE)/bagel_ctrl.sv
export SDC_FILE = $(FLOW_SOURCE)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# liberty
# the kit's own views, which the simulated netlist is also mapped to
export LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan
# the platform grid's pair of TopMetal1 straps needs a core at least 54 um wide
export CORE_UTILIZATION = 15
export MAKE_TRACKS = $(FLOW_SOURCE)/make_tracks.tcl

# placement
# timing-driven placement first removes every buffer, the rtl's delay cells and write clock
# driver among them. port buffers would add a stage ahead of the row decoder's budget.
export PLACE_DENSITY = 0.6
export GPL_TIMING_DRIVEN = 0
export DONT_BUFFER_PORTS = 1

# timing repair
# hold is repaired on estimated wires, so it aims 0.1 ns past zero
export HOLD_SLACK_MARGIN = 0.1

# clock tree
# liberty's fanout limit of 8 binds clock nets too. the tree's latency counts against the decode
# budget, which the slow corner missed by 0.09 ns when the registers got a branch and buffer of
# their own apart from the clock gate (no -no_insertion_delay), and by 0.04 ns with buf_2 stages.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export CTS_BUF_LIST = sg13g2_buf_8
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -no_insertion_delay \
  -sink_clustering_size $(CTS_CLUSTER_SIZE) -distance_between_buffers $(CTS_BUF_DISTANCE) \
  -buf_list $(CTS_BUF_LIST)

# routing
export FASTROUTE_TCL = $(FLOW_SOURCE)/fastroute.tcl

# fillers only, no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
