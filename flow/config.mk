# ORFS design configuration of the sequencer
flow_dir := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = kersa_seq
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(flow_dir)/../rtl/kersa_seq.sv
export SDC_FILE = $(flow_dir)/kersa_seq.sdc

# timing corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan and placement
export CORE_UTILIZATION = 20
export PLACE_DENSITY = 0.6

# The benches put a kit buffer after every output, so the outputs get none here.
export BUFFER_PORTS_ARGS = -inputs

# clock tree
# Only the gated command clock gets a tree. CLK4 itself reaches three sinks,
# the two count inverters and the clock gate, which the pin drives directly:
# a tree there ran at 400 MHz and took 55 uA at tt for nothing. Liberty's
# fanout limit of 8 holds on the command tree. By default CTS delays the
# whole clock to match the branch behind the gate, so -no_insertion_delay
# leaves the gated branch late instead, and no dummy loads balance it.
export CTS_ARGS = -sink_clustering_enable -sink_clustering_size 8 \
  -distance_between_buffers 100 -repair_clock_nets -no_insertion_delay \
  -dont_use_dummy_load -clk_nets command_clock

# The platform's decap cells are left out of the fill.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES = 1
