# bagra_logic in the stock OpenROAD flow, ihp-sg13g2 (started by run.sh, which sets BAGRA_*)

export DESIGN_NAME = bagra_logic
export DESIGN_NICKNAME = bagra_logic
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(BAGRA_RTL)
export SDC_FILE = $(BAGRA_FLOW)/constraint.sdc

# slow and fast corners, repaired together
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(BAGRA_FLOW)/tracks.tcl
export FASTROUTE_TCL = $(BAGRA_FLOW)/fastroute.tcl

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing repair runs after the tree in post_cts.tcl, once the port delays follow it.
# The flow has unset SDC_FILE by then, so the path goes under its own name.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(BAGRA_FLOW)/post_cts.tcl
export BAGRA_SDC = $(BAGRA_FLOW)/constraint.sdc

# The clock gate's enable comes from input pins ahead of the reference pin of the
# port delays, where report_checks -from never ends.
export SKIP_REPORT_METRICS = 1

# plain filler, because the decap cells can break M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
