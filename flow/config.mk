PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)

export DESIGN_NAME     = frontend_logic
export DESIGN_NICKNAME = frontend_logic
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/sinc2_decimator.sv \
                            $(PROJECT_ROOT)/rtl/az_sequencer.sv \
                            $(PROJECT_ROOT)/rtl/frontend_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(PROJECT_ROOT)/flow/constraint.sdc

# The clock is slow enough for ABC's area script, which saves a fifth of the cell area.
export ABC_AREA = 1

# BUILD FOLDERS
export WORK_HOME = $(PROJECT_ROOT)/build/flow

# In CI the flow shares eight cores with seven single-threaded transients, which a second thread
# would slow. One core took 3 min 10 s here and two took 2 min 20 s.
export NUM_CORES ?= 1

# CORNERS
# The flow repairs every listed corner, so hold is fixed at the fast one and setup at the slow one.
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
# The power ring sits in the 20 um between core and die edge.
export DIE_AREA  = 0 0 180 180
export CORE_AREA = 20 20 160 160

# The platform's tracks miss the cell grid. Global routing took 3 min on them and 30 s on these.
export MAKE_TRACKS = $(PROJECT_ROOT)/flow/tracks.tcl

# An empty FASTROUTE_TCL makes the flow apply ROUTING_LAYER_ADJUSTMENT instead of the platform's 0.05.
export FASTROUTE_TCL =
export ROUTING_LAYER_ADJUSTMENT = 0.3

# CLOCK TREE
# Liberty's fanout limit of 8 holds on the clock too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTE AND FINISH
# Decap cells break rule M1.b of the kit's DRC deck, so only fill cells are placed.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export OR_SEED    = 42
