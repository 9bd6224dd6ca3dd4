# After clock tree synthesis (ORFS POST_CTS_TCL, with SKIP_CTS_REPAIR_TIMING = 1): the SDC read
# again with the tree built, so that its port budgets count from the registers' mean clock
# arrival, then the stock repair at both corners and a legal placement.
set ::clock_tree_built 1
source $::env(ISELP_SDC)
repair_timing_helper
detailed_placement
