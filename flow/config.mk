export DESIGN_NAME = hinco_seq
export DESIGN_NICKNAME = hinco_seq
export PLATFORM = ihp-sg13g2

# the project's own synthesis, which keeps the clock gate and drives no output through an inverter
export SYNTH_NETLIST_FILES = $(WORK_HOME)/synthesis/build/seq/hinco_seq_gates.v
export SDC_FILE = $(DESIGN_DIR)/hinco_seq.sdc

# floorplan
# The stock power grid needs a core of more than 54 um for its TopMetal2 straps.
export DIE_AREA = 0 0 100 100
export CORE_AREA = 20 20 80 80
export PLACE_DENSITY = 0.60

# repair at both corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.2

# clock tree
# The kit's fanout limit of 8 binds the tree's leaves as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# fillers without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# a block of tens of cells gains nothing from more threads on the shared machine
export NUM_CORES = 2
