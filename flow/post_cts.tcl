# The constraints are sourced again once the tree is built, so that the port
# budgets count from the registers' mean clock arrival.
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
