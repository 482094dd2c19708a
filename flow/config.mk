export DESIGN_NAME = albite_ctrl
export DESIGN_NICKNAME = albite_ctrl
export PLATFORM = ihp-sg13g2

export ALBITE_FLOW := $(dir $(lastword $(MAKEFILE_LIST)))
export VERILOG_FILES = $(ALBITE_FLOW)../rtl/albite_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(ALBITE_FLOW)albite_ctrl.sdc

# The SDC again after the tree is built, under a name that outlives SDC_FILE
export ALBITE_SDC = $(SDC_FILE)

# FLOORPLAN
# With the platform's 17.5 um margin the outer power ring ends about a micron from the die
# edge. The clk pin on Metal3 there kept one spacing violation to VDD through 16 router
# iterations, and detailed routing took 4.4 core-minutes instead of 0.7. The wider margin
# keeps the pins off the ring.
export CORE_UTILIZATION = 35
export CORE_MARGIN = 22
export PLACE_DENSITY = 0.60

# TIMING CORNERS
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(ALBITE_FLOW)post_cts.tcl

# PORT BUFFERS
# Every switch output must leave an sg13g2_buf_2, the cell that drives the shifters in the
# ls_up bench. The flow buffers every port with it, and the hook after global placement
# marks the switch buffers dont_touch so that no later repair resizes them. Timing-driven
# placement is off because it can resize cells before the hook runs.
export BUFFER_PORTS_ARGS = -buffer_cell sg13g2_buf_2
export GPL_TIMING_DRIVEN = 0
export POST_GLOBAL_PLACE_TCL = $(ALBITE_FLOW)keep_switch_drivers.tcl

# CLOCK TREE
# Liberty limits every pin to a fanout of 8, the tree included.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
export MAKE_TRACKS = $(ALBITE_FLOW)make_tracks.tcl
export FASTROUTE_TCL = $(ALBITE_FLOW)fastroute.tcl

# FILL
# Fillers only, without the platform's decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
