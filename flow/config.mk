# Sequencer flow configuration

export DESIGN_NAME = sequencer
export PLATFORM = sky130hd

# Copied beside this file into the run folder by flow/sequencer.tcl
export VERILOG_FILES = $(DESIGN_DIR)/sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(DESIGN_DIR)/sequencer.sdc

# Repair at both ends of the supply and temperature range
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
# A fixed die wide enough for one met4 and one met5 stripe of the stock grid,
# whatever the counts synthesise to.
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.28 54.4
export PLACE_DENSITY = 0.5

# Clock tree
# Build the tree below the clock gate only. clk runs through sleep, so every
# buffer on it would toggle against the power-down current; it drives just
# the gate's latch and AND.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -clk_nets gated_clk
