# tha_control through OpenROAD-flow-scripts on ihp-sg13g2

export DESIGN_NAME = tha_control
export PLATFORM    = ihp-sg13g2

PROJECT_FLOW = $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))

export VERILOG_FILES      = $(PROJECT_FLOW)/../rtl/tha_control.sv
export SDC_FILE           = $(PROJECT_FLOW)/tha_control.sdc
export SYNTH_HDL_FRONTEND = slang

# repair at both Liberty corners of vdd_logic (the platform's slow and fast lists)
export CORNERS = slow fast

# The stock grid's TopMetal2 straps need a core wider than 54 um, so the few cells
# sit sparse.
export CORE_UTILIZATION = 10
export PLACE_DENSITY    = 0.65

# The platform's tracks miss the cell grid (0.48 um sites, 3.78 um rows), so we lay
# our own and lower the router's layer adjustment to match.
export MAKE_TRACKS   = $(PROJECT_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(PROJECT_FLOW)/fastroute.tcl

# Liberty's fanout limit of 8 binds the clock tree as well
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# repair margins, so that the derated slack of the final report stays positive
export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN  = 0.1

# Fill without decaps, placed before detailed routing so the router sees them.
export FILL_CELLS            = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL  = $(PROJECT_FLOW)/fill.tcl
