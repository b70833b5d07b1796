# rx_logic on the kit's stock OpenROAD flow

# Design
LOGIC_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)
export DESIGN_NAME = rx_logic
export DESIGN_NICKNAME = rx_logic
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(sort $(wildcard $(LOGIC_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(LOGIC_ROOT)/flow/rx_logic.sdc

# post_cts.tcl and the SDC read these by name, because SDC_FILE is unset after synthesis
export LOGIC_FLOW_SDC = $(SDC_FILE)
export LOGIC_TIMING_SDC = $(LOGIC_ROOT)/rtl/timing.sdc

# ABC takes the CK250 period, which the SDC sets in a file it sources
export ABC_CLOCK_PERIOD_IN_PS = 4000

# Slow and fast corners from the kit's Liberty
KIT_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export CORNERS = slow fast

# Floorplan and placement
export CORE_UTILIZATION = 45
export PLACE_DENSITY = 0.60

# Tracks on the cells' grid
export MAKE_TRACKS = $(LOGIC_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(LOGIC_ROOT)/flow/fastroute.tcl

# Clock tree
# Liberty's fanout limit of 8 holds on the clock nets too, leaves and root alike.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing repair
# The stock repair after the tree is skipped so that post_cts.tcl can read the SDC again
# with the tree built and repair against propagated clocks.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(LOGIC_ROOT)/flow/post_cts.tcl
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.05

# Fill
# Decap cells stay out of the fill, and the fill is placed before detailed routing so that
# the router sees it.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(LOGIC_ROOT)/flow/fill.tcl

# Reports
# The clock skew report costs time at each stage's metrics and no figure reads it.
export REPORT_CLOCK_SKEW = 0

# Slack at each corner in the final report
export POST_FINAL_REPORT_TCL = $(LOGIC_ROOT)/flow/corner_slack.tcl
