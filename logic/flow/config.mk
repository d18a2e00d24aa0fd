export DESIGN_NAME = sequencer
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(DESIGN_DIR)/../sequencer.sv
export SDC_FILE = $(DESIGN_DIR)/sequencer.sdc
export SYNTH_HDL_FRONTEND = slang
export ABC_CLOCK_PERIOD_IN_PS = 16667

# slow and fast corners
export CORNERS = slow fast

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6
export IO_CONSTRAINTS = $(DESIGN_DIR)/pins.tcl

# tracks on the cells' grid
export MAKE_TRACKS = $(DESIGN_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl

# clock tree within the liberty fanout of 8
# At 100 um between buffers the root drove all 16 leaf buffers, so the tree gets 50 um. The tree
# ahead of the gate is what switches in power-down, so it takes small buffers and no delay buffers
# to balance the synchroniser against the gated registers: with buffers of 8 and 16 it drew 55 uA
# of vddd, with small ones 31 uA, and without the balancing 15 uA.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -distance_between_buffers 50 \
	-sink_clustering_size 8 -buf_list {sg13g2_buf_2 sg13g2_buf_4} -no_insertion_delay

# hold repair margin
export HOLD_SLACK_MARGIN = 0.1

# decap cells left out of the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
