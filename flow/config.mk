export DESIGN_NAME = badro_ctl
export PLATFORM    = ihp-sg13g2

BADRO_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export VERILOG_FILES = $(BADRO_FLOW)/../rtl/badro_ctl.sv
export SDC_FILE      = $(BADRO_FLOW)/badro_ctl.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# The flow repairs only the typical corner unless it is given both, with the platform's
# SLOW_LIB_FILES and FAST_LIB_FILES. The margin covers the 5% derate of benches/flow.py, which the
# flow itself does not apply.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
# The margin holds the Metal4 and Metal5 ring of pdn.tcl, 5.4 um wide.
export CORE_UTILIZATION = 30
export CORE_MARGIN = 6
export PDN_TCL = $(BADRO_FLOW)/pdn.tcl
export MAKE_TRACKS = $(BADRO_FLOW)/make_tracks.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 holds for the tree too. Timing is repaired in post_cts.tcl, once the
# SDC has been read again with the tree built; BADRO_SDC carries its path because the flow unsets
# SDC_FILE by then.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(BADRO_FLOW)/post_cts.tcl
export BADRO_SDC = $(SDC_FILE)

# ROUTING
export FASTROUTE_TCL = $(BADRO_FLOW)/fastroute.tcl

# Fill cells only: a decap_4 leaks 0.33 nA at typical, which would count against the power-down
# budget of the switched rail.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
