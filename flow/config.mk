# Sequencer through the stock flow
export DESIGN_NAME = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM = ihp-sg13g2
export NUM_CORES = 2

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))

export VERILOG_FILES = $(abspath $(FLOW_DIR)/../rtl/sequencer.sv)
export SDC_FILE = $(FLOW_DIR)/sequencer.sdc
export SYNTH_HDL_FRONTEND = slang
# Map the sequencer's two OPENROAD_CLKGATE instances onto the kit's sg13g2_lgcp_1. The platform keeps that
# cell out of its own mapping, so only these instances use it.
export VERILOG_DEFINES = -D OPENROAD_CLKGATE

# Corners
# Repair runs at every corner listed. Typical is listed too, so that the final report gives power at typical.
export CORNERS = slow typ fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export TYP_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl

# Clock tree
# Liberty's fanout limit of 8 binds the tree too, so leaves take 8 registers at most.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing repair after the tree
# The repair runs in POST_CTS_TCL after the SDC is read again, so that port delays count from the built tree.
# The margins cover the step from the flow's estimate to extracted timing one corner at a time.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export SEQUENCER_SDC = $(SDC_FILE)
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.2
export TNS_END_PERCENT = 100

# Routing
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export OR_SEED = 1

# Fill
# Decap cells are left out because the flow places fill after detailed routing, and their supply Metal1
# reaches into the row where the router may have drawn signal wires.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
