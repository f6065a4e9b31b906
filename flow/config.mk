TRACYC_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
TRACYC_RTL := $(abspath $(TRACYC_FLOW)/../rtl)

export DESIGN_NAME = tracyc_digital
export DESIGN_NICKNAME = tracyc_digital
export PLATFORM = ihp-sg13g2

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(TRACYC_RTL)/tracyc_digital.sv
# slang finds every other module in rtl/, in the file named after it
export SYNTH_SLANG_ARGS = -y $(TRACYC_RTL) --libext .sv

export SDC_FILE = $(TRACYC_FLOW)/tracyc_digital.sdc

# the stock scripts unset SDC_FILE before the tree is built
export TRACYC_SDC = $(SDC_FILE)

# repair at both Liberty corners, not the typical one alone
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
# some margin, so that hold stays positive when timing.tcl times one corner at a time
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1

export MAKE_TRACKS = $(TRACYC_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(TRACYC_FLOW)/fastroute.tcl

# Liberty's fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# Port delays count from the mean clock arrival once the tree exists,
# so timing is repaired after the SDC is read again (post_cts.tcl).
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(TRACYC_FLOW)/post_cts.tcl

# The platform's fill list holds decap cells. Plain fill is placed before detailed
# routing instead (pre_route.tcl), so that the router sees it.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(TRACYC_FLOW)/pre_route.tcl
