export DESIGN_NAME = sequencer
export DESIGN_NICKNAME = wakram_sequencer
export PLATFORM = ihp-sg13g2

export SYNTH_NETLIST_FILES = $(WAKRAM_ROOT)/build/flow/sequencer.v
export SDC_FILE = $(WAKRAM_ROOT)/flow/sequencer.sdc
export WAKRAM_SDC = $(WAKRAM_ROOT)/flow/sequencer.sdc
export WAKRAM_ROOT

# CORNERS
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05

# FLOORPLAN
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 17.5
export PLACE_DENSITY = 0.60

# Timing-driven placement resizes behind the kept cells and stops on them.
export GPL_TIMING_DRIVEN = 0
export PRE_FLOORPLAN_TCL = $(WAKRAM_ROOT)/flow/keep_cells.tcl
export PRE_RESIZE_TCL = $(WAKRAM_ROOT)/flow/release_cells.tcl
export POST_RESIZE_TCL = $(WAKRAM_ROOT)/flow/keep_cells.tcl
export MAKE_TRACKS = $(WAKRAM_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(WAKRAM_ROOT)/flow/fastroute.tcl

# The output drivers are sized for the array and must reach the pins unchanged.
export DONT_BUFFER_PORTS = 1

# CLOCK TREE
export PRE_CTS_TCL = $(WAKRAM_ROOT)/flow/clock_tree.tcl
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(WAKRAM_ROOT)/flow/post_cts.tcl

# ROUTE
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
