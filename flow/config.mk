# ============================================================================
# config.mk  stock-flow settings of the read-out
# ============================================================================

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
ROOT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------
export DESIGN_NAME        = asdm_readout
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES     ?= $(sort $(wildcard $(ROOT_DIR)/rtl/*.sv))
export SDC_FILE          ?= $(ROOT_DIR)/rtl/asdm_readout.sdc
export SYNTH_HDL_FRONTEND = slang
export ABC_AREA           = 1

# The flow unsets SDC_FILE before its later steps, so the hook after the
# clock tree reads the constraints under a name of its own.
export READOUT_SDC       := $(SDC_FILE)

# The RTL's clock gates instantiate the kit's latch gate, which the
# platform lists as dont-use.  The override keeps the platform's later
# append from putting it back.
override export DONT_USE_CELLS = sg13g2_sighold sg13g2_slgcp_1 sg13g2_dfrbp_2

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# No step draws a seed of its own beyond the tools' fixed defaults, so two
# runs of one configuration give the same layout.

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------
export CORE_UTILIZATION  = 65
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY     = 0.75

# ----------------------------------------------------------------------------
# Clock tree
# ----------------------------------------------------------------------------
# The Liberty's fanout limit of 8 binds the tree too, at the leaves and at
# the root.
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100

# The tree builder otherwise takes buf_8 and buf_16, which cost 2.8 uW at
# 4.096 MHz on the tree of seven registers and two gates, against 1.0 uW
# with buf_2.
export CTS_BUF_LIST      = sg13g2_buf_2

# Port budgets follow the built tree, so the constraints are read again
# after it and timing is repaired there, in the hook.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl

# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------
# The platform's tracks miss the cells' grid.
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/pin_access.tcl
export DETAILED_ROUTE_ARGS  = -min_access_points 1 -verbose 1

# Decap cells break M1.b beside some cells, so rows are filled with plain
# fill cells, placed before detailed routing.
export FILL_CELLS           = sg13g2_fill_8 sg13g2_fill_4 sg13g2_fill_2 sg13g2_fill_1
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/fill.tcl

# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------
# The bench times the routed design and reports its power in sessions of
# its own, so the flow's metric reports at each step are left out.
export SKIP_REPORT_METRICS = 1

