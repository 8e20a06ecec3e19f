FLOW_PROJECT := $(abspath $(dir $(DESIGN_CONFIG))/..)
FLOW_DIR := $(FLOW_PROJECT)/flow

$(if $(LOGIC_SOURCES),,$(error LOGIC_SOURCES is empty: run the flow through make flow))

export DESIGN_NAME = achillea_logic
export DESIGN_NICKNAME = achillea_logic
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(addprefix $(FLOW_PROJECT)/,$(LOGIC_SOURCES))
export SDC_FILE = $(FLOW_DIR)/achillea_logic.sdc

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05

# Area mapping leaves a fifth fewer cells than the speed script, and the
# detailed router's time follows the cell count.
export ABC_AREA = 1

# floorplan
export CORE_UTILIZATION = 45
export PLACE_DENSITY = 0.60

# Liberty's fanout limit of 8 binds the clock tree as well
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The ports follow the built tree, so the SDC is read again after clock tree
# synthesis and the timing repair runs there instead of in the stock step.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export LOGIC_SDC = $(SDC_FILE)

# routing on the cells' own grid
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Decap cells placed in the gaps after routing break the routing rules.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# deterministic runs on any machine, two threads each
export OR_SEED = 1
export NUM_CORES = 2
