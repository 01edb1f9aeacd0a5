HASPR_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME     = haspr_seq
export DESIGN_NICKNAME = haspr_seq
export PLATFORM        = ihp-sg13g2

# NETLIST AND CONSTRAINTS
# The flow starts from the project's own Yosys netlist. The stock synthesis
# maps every register to sg13g2_dfrbpq_1, with an inverter behind Q where it
# resets high, and keeps READY and WL_BLOCK apart.
export SYNTH_NETLIST_FILES = $(HASPR_ROOT)/build/seq/haspr_seq.v
export SDC_FILE            = $(HASPR_ROOT)/flow/haspr_seq.sdc

# CORNERS
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# FLOORPLAN
# On a core 30 um across the platform grid has no room for its TopMetal1
# straps (PDN-0185), so the utilisation is low and fill takes the rest.
export CORE_UTILIZATION = 6
export PLACE_DENSITY    = 0.6
export MAKE_TRACKS      = $(HASPR_ROOT)/flow/tracks.tcl

# PORTS
# The ports stay inside the macro. A port buffer would put a gate between a
# register and the array switches and add its leakage to the sleep current.
export DONT_BUFFER_PORTS = 1

# CLOCK TREE
# Liberty's fanout limit of 8 holds on the clock too. The three registers get
# the smallest buffer and no dummy load, because every clock buffer leaks in
# sleep. CTS_ARGS replaces the flow's own arguments, so all are given here.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -sink_clustering_size 8 \
  -distance_between_buffers 100 -buf_list sg13g2_buf_1 -dont_use_dummy_load

# ROUTING
export FASTROUTE_TCL        = $(HASPR_ROOT)/flow/fastroute.tcl
export PRE_DETAIL_ROUTE_TCL = $(HASPR_ROOT)/flow/fill.tcl

# FILL
# No decap cells. Their thin-oxide capacitors leak by gate tunnelling at every
# temperature, which the sleep current budget cannot carry.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# REPORTS
export POST_FINAL_REPORT_TCL = $(HASPR_ROOT)/flow/corners.tcl

# RUN
export NUM_CORES = 2
export OR_SEED   = 1
