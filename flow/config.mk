# FLOW_DIR and WORK_HOME come from flow/run.sh
export DESIGN_NAME = lna_ctrl
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)/../rtl/lna_ctrl.sv
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export ABC_CLOCK_PERIOD_IN_PS = 31250

# CORNERS
# The stock flow repairs one corner unless given both
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# FLOORPLAN
# 43 cells, 914 um2 from synthesis; the stock grid's TopMetal2 straps did not fit
# a 53 um core (PDN-0185), and its rings take the 17.5 um margin
export DIE_AREA  = 0 0 100 100
export CORE_AREA = 17.5 17.5 82.5 82.5
export PLACE_DENSITY = 0.5
export IO_CONSTRAINTS = $(FLOW_DIR)/io.tcl
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 binds the tree too: leaves of 8, and a root buffer
# distance, which the tree builder needs on this kit
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# TIMING REPAIR
# Repair after the tree runs in post_cts.tcl, with the SDC read again so that
# the port budgets follow the built tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export LNA_CTRL_SDC = $(SDC_FILE)
# Margins over the flow's own timing, which comes within some 25 ps of sign-off's
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.2
export TNS_END_PERCENT = 100

# FILL
# Fillers without decaps, placed before detailed routing (pre_route.tcl)
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/pre_route.tcl
# Metal fill for density after routing
export USE_FILL = 1
