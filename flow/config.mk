KAZRACE_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
KAZRACE_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# DESIGN
export DESIGN_NAME = kazrace_seq
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(KAZRACE_FLOW)/../rtl/kazrace_seq.sv
export SDC_FILE = $(KAZRACE_FLOW)/kazrace_seq.sdc
export SYNTH_HDL_FRONTEND = slang
export NUM_CORES = 2

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KAZRACE_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KAZRACE_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60

# CLOCK TREE
# The Liberty fanout limit of 8 binds the tree, so leaves are clustered by 8 at most.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing is repaired after the tree from POST_CTS_TCL, with the SDC read again on the propagated clock.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(KAZRACE_FLOW)/post_cts.tcl
export KAZRACE_SDC = $(SDC_FILE)

# ROUTING
# The platform's tracks miss the cell grid, so tracks are made on the cell pitch.
export MAKE_TRACKS = $(KAZRACE_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(KAZRACE_FLOW)/fastroute.tcl
