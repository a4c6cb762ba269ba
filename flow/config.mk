# ampexcite_logic on ihp-sg13g2

export LOGIC_FLOW = $(abspath $(dir $(DESIGN_CONFIG)))
export LOGIC_ROOT = $(abspath $(LOGIC_FLOW)/..)

export DESIGN_NAME = ampexcite_logic
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(LOGIC_ROOT)/rtl/ampexcite_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(LOGIC_FLOW)/constraint.sdc
export LOGIC_SDC = $(LOGIC_FLOW)/constraint.sdc

# both corners repaired at once
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# The platform's tracks miss the cells' grid, so every lower layer gets the site pitch across and the row pitch up.
export MAKE_TRACKS = $(LOGIC_FLOW)/tracks.tcl
export FASTROUTE_TCL = $(LOGIC_FLOW)/fastroute.tcl

# Liberty's fanout limit of 8 holds on the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Repair after the tree against the SDC read again with propagated clocks.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(LOGIC_FLOW)/post_cts.tcl

# no decap cells among the fillers
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
