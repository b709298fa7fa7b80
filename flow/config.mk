# sinc3 in the kit's stock OpenROAD flow (ORFS, $FLOW_HOME), platform ihp-sg13g2, library sg13g2_stdcell.
# Read by flow/sinc3_flow.sh, which sets SINC3_ROOT (the project's root) and WORK_HOME (the work dirs,
# under $SIGNOFF_DIR or build/flow, never in the source tree).

export DESIGN_NAME     = sinc3
export DESIGN_NICKNAME = sinc3
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES   = $(SINC3_ROOT)/rtl/sinc3.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE        = $(SINC3_ROOT)/flow/constraint.sdc
# the SDC again after the clock tree, under a name of our own (ORFS unsets SDC_FILE by then)
export SINC3_SDC       = $(SINC3_ROOT)/flow/constraint.sdc

# Both corners in every timing repair (the stock flow otherwise repairs one): slow for setup, fast for
# hold; the standard cells are the only library (no macros).
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES  = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
# hold repaired to 0.1 ns over the flow's own estimate, for a fresh extraction's difference
export HOLD_SLACK_MARGIN = 0.1

# Port budgets count from the built tree: timing repair after CTS runs in POST_CTS_TCL, once the SDC
# has been read again with the tree in place.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL    = $(SINC3_ROOT)/flow/post_cts.tcl

# A small die at a moderate utilisation: about 120 registers and three 16-bit adders, three subtractors.
export CORE_UTILIZATION = 40

# IHP traps: Liberty's fanout limit of 8 binds the clock tree too (leaves of at most 8, a buffer
# distance at the root); the platform's tracks miss the cells' grid (pitches 0.48 in x, 0.42 in y on
# Metal1 to Metal5, layer adjustment 0.3); fill without decap cells, placed before detailed routing
# (flow/pre_route.tcl).
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export MAKE_TRACKS     = $(SINC3_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL   = $(SINC3_ROOT)/flow/fastroute.tcl
export FILL_CELLS      = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(SINC3_ROOT)/flow/pre_route.tcl
