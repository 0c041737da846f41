# ORFS design configuration of the ramp sequencer, for the stock flow's ihp-sg13g2 platform

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = knitratio_sequencer
export DESIGN_NICKNAME = knitratio_sequencer
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_DIR)/rtl/knitratio_sequencer.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan
export CORE_UTILIZATION = 35
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl

# Every row's rail drops to the ring through a via stack at the left and right edges, and a pin on Metal3
# beside one held the router for many passes. The pins go on the top and bottom edges, clear of them.
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*

# clock tree
# Only the free clock gets a tree, of sg13g2_buf_1, since it runs every period and arrives with the bench's
# 2 ns edges. Each clock gate drives its own flip-flops (eight at most, Liberty's fanout limit), which run a
# few periods a ramp. The stock settings built a root of buf_4 and leaves of buf_8 on all three clocks, with
# delay buffers and dummy loads to balance the gated against the free sinks; at 8 MHz with 125 ns to spare
# there is no skew to balance, and that tree alone took 2.8 uW of a 7.3 uW sequencer.
export CTS_ARGS = -clk_nets clk -repair_clock_nets -buf_list sg13g2_buf_1 -root_buf sg13g2_buf_1 \
    -sink_clustering_size 8 -distance_between_buffers 1000 -delay_buffer_derate 0 -dont_use_dummy_load \
    -no_insertion_delay

# The flow's own repair after the tree is skipped, and redone in the hook once the SDC has been read again
# against the built tree, so that port delays count from the registers' mean clock arrival.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export KNITRATIO_SDC = $(SDC_FILE)

# Hold is repaired to 100 ps, which covers the gap between the flow's parasitics and a separate extraction.
export HOLD_SLACK_MARGIN = 0.1

# routing
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# The fill comes after detailed routing, where decap cells are not clean, so it uses filler cells alone.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
