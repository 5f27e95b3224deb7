FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))
KIT_LIBERTY := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# DESIGN
export DESIGN_NAME = gain_table
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(PROJECT_DIR)/rtl/gain_table.sv
export SDC_FILE = $(FLOW_DIR)/gain_table.sdc
export TABLE_SDC = $(SDC_FILE)

# The flow's own Yosys reads the RTL through read_slang, which takes the
# string parameter and the $readmemh of the reset contents. The braces keep
# the quotes of the string literal through the flow's Tcl. make table-flow
# runs the testbench on the routed netlist, which holds the reset contents.
export SYNTH_HDL_FRONTEND = slang
export VERILOG_TOP_PARAMS = RESET_FILE {"$(PROJECT_DIR)/rtl/gain_table_reset.mem"}

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIBERTY)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIBERTY)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(KIT_LIBERTY)/sg13g2_stdcell_typ_1p20V_25C.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 45
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl

# CLOCK TREE
# Port delays count from the built tree, so the timing repair of this stage
# runs in POST_CTS_TCL once the SDC has been read again.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# ROUTING
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export OR_SEED = 1

# Two threads leave room for the benches that signoff runs beside this one.
export NUM_CORES = 2
