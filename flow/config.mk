# Trim and decode logic through the stock flow

export FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
export RTL_DIR = $(abspath $(FLOW_DIR)/../rtl)

export DESIGN_NAME = rebtick_logic
export DESIGN_NICKNAME = rebtick_logic
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(RTL_DIR)/rebtick_logic.sv $(RTL_DIR)/trim_search.sv $(RTL_DIR)/timestamp_decode.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export ABC_CLOCK_PERIOD_IN_PS = 4000

# Slow and fast libraries
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.1

# Floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl

# Clock tree. The Liberty's fanout limit of 8 holds on clock nets too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/fill.tcl

# Pins on the upper and lower edges only. On the left and right the ring's via
# stacks reach down to Metal3 at every row, and pins there cost the router many
# iterations of spacing repair.
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*
