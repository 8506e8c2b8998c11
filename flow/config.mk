# BADTICK_ROOT is the project's root, exported by tools/flow.py
export DESIGN_NAME = badtick_logic
export DESIGN_NICKNAME = badtick_logic
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(sort $(wildcard $(BADTICK_ROOT)/rtl/*.sv))
export SDC_FILE = $(BADTICK_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The area script maps with ABC's delay-oriented map, which gives this logic about 0.4 ns shorter paths
# at the slow corner than the speed script's area-flow mapper.
export ABC_AREA = 1

# the SDC is read again once the tree is built, and SDC_FILE is no longer set by then
export BADTICK_SDC = $(SDC_FILE)

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
export TNS_END_PERCENT = 100
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.05

# clock tree
# Liberty's fanout limit of 8 binds the tree's leaves as well, and the root needs buffers along its run.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(BADTICK_ROOT)/flow/post_cts.tcl

# routing
# The platform's tracks swap the pitches of the cells' grid (sites 0.48 wide, rows of nine 0.42 pitches),
# and pin access then takes several times longer.
export MAKE_TRACKS = $(BADTICK_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(BADTICK_ROOT)/flow/fastroute.tcl

# Detailed routing reuses the access points that global routing has computed, which saves about 50 s of
# CPU. A net left unrouted by it stops the flow.
export DETAILED_ROUTE_ARGS = -no_pin_access -verbose 1

# Fill is placed after detailed routing and not checked again, so the decap cells, which carry Metal1
# inside the row, are left out.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
