# rafin_core through the stock OpenROAD-flow-scripts ihp-sg13g2 platform:
#   make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk WORK_HOME=build/flow
# (flow/run_flow.py does this and reads the results). Every setting below
# that differs from the platform's default says why.
RAFIN_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
RAFIN_ROOT := $(abspath $(RAFIN_FLOW)/..)

export DESIGN_NAME     = rafin_core
export DESIGN_NICKNAME = rafin_core
export PLATFORM        = ihp-sg13g2

# The logic: rafin_core and every module it instantiates (rafin_trim is in
# rafin_lms.sv). SystemVerilog through Yosys's built-in slang front end.
export VERILOG_FILES = $(addprefix $(RAFIN_ROOT)/rtl/, \
  rafin_core.sv rafin_regs.sv rafin_seq.sv rafin_lockdet.sv rafin_accum.sv rafin_lms.sv)
export SYNTH_HDL_FRONTEND = slang
# Yosys's generic ABC pass before the mapping is left out (-noabc): on the
# accumulator's multiplier its fraiging ran for more than 7 minutes, and the
# mapping's own ABC pass (the platform's speed script, on the typical
# Liberty) optimises the same logic in under a minute.
export SYNTH_ARGS = -noabc

# The constraints. POST_CTS_TCL reads them again once the tree is built; by
# then SDC_FILE is unset, so the path goes under a name of its own.
export SDC_FILE  = $(RAFIN_FLOW)/rafin_core.sdc
export RAFIN_SDC = $(RAFIN_FLOW)/rafin_core.sdc
# ABC's target: the SDC's 7.5 ns clock.
export ABC_CLOCK_PERIOD_IN_PS = 7500

# Two corners, repaired together: the kit's slow (1.08 V, 125 C) and fast
# (1.32 V, -40 C) Liberty files of the platform (SLOW_LIB_FILES,
# FAST_LIB_FILES); synthesis maps against the typical one (LIB_FILES).
export CORNERS = slow fast
# Hold repaired to 50 ps above zero, so that the two-corner session's
# small disagreements with a one-corner reading do not leave a miss.
export HOLD_SLACK_MARGIN = 0.05

# Two threads at most (the machine is shared).
export NUM_CORES = 2

# Floorplan and placement: a core at 30 % utilisation, placed at 0.60
# density, with one site (0.48 um) kept free on either side of every cell
# in global and detailed placement, so that neighbouring cells' Metal1 pins
# get their Via1 pads on Metal2 without conflict. (At 40 % and 0.55 with no
# padding the detailed router still had 1512 violations, nearly all Metal2
# spacing and shorts, after 2 of its iterations and 32 minutes.)
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Tracks on the cells' grid (0.48 um in x, the site's width; 0.42 um in y,
# a ninth of the 3.78 um row) on Metal1 to Metal5, and a global-route layer
# adjustment of 0.3: the platform's tracks miss the cells' grid.
export MAKE_TRACKS   = $(RAFIN_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(RAFIN_FLOW)/fastroute.tcl

# Clock tree: Liberty's fanout limit of 8 binds the tree too, so clusters
# of 8 sinks at most, and buffers every 100 um from the root.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing repair after the tree in POST_CTS_TCL (the SDC read again with the
# tree built), not the stock step; the stock step's last-gasp pass and its
# repair of every violating end point are left out (run time: the setup
# misses are the RTL's long paths, which sizing does not close).
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(RAFIN_FLOW)/post_cts.tcl
export SKIP_LAST_GASP         = 1
export TNS_END_PERCENT        = 5

# Fill: the platform's filler cells without its decap cells (sg13g2_decap_4
# and _8 in the fill are a known DRC trap of this platform; plain fillers,
# placed before detailed routing, route clean).
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
