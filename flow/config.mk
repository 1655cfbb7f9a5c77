# ----------------------------------------------------------------- config.mk
# Read sequencer settings for the stock flow
# ---------------------------------------------------------------------------

FLOW_SOURCE  := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_ROOT := $(abspath $(FLOW_SOURCE)/..)
KIT_LIBERTY  := $(or $(PDK_ROOT),/opt/pdk)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME        = readseq
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/readseq.sv
export SDC_FILE           = $(FLOW_SOURCE)/readseq.sdc
export SYNTH_HDL_FRONTEND = slang

# ------------------------------------------------------------------- corners
# The kit's own Liberty, which is a later revision than the platform's copy.
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(KIT_LIBERTY)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(KIT_LIBERTY)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES     = $(KIT_LIBERTY)/sg13g2_stdcell_typ_1p20V_25C.lib
export HOLD_SLACK_MARGIN = 0.1

# ------------------------------------------------------- floorplan and place
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.65

# ---------------------------------------------------------------- clock tree
# Liberty's fanout limit of 8 holds on the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ------------------------------------------------------------------- routing
export MAKE_TRACKS          = $(FLOW_SOURCE)/tracks.tcl
export FASTROUTE_TCL        = $(FLOW_SOURCE)/fastroute.tcl

# Fillers without decap cells go in before detailed routing, so that its
# check covers them.
export FILL_CELLS           = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(FLOW_SOURCE)/fill.tcl
