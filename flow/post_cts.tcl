# After clock tree synthesis (flow/config.mk's POST_CTS_TCL, in place of the
# stock step's repair, SKIP_CTS_REPAIR_TIMING = 1): the SDC read again with
# the tree built, so that its clocks are propagated, then the timing repair
# and a legal placement. SDC_FILE is unset at this step: RAFIN_SDC names it.
set ::clock_tree_built 1
source $::env(RAFIN_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
