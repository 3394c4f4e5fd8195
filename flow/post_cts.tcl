# ------------------------------------------------------------------------------
# post_cts.tcl  timing repair on the built clock tree
# ------------------------------------------------------------------------------

# The constraints are read again so that the port budgets count from the
# tree's mean arrival, and only then is timing repaired.
set ::clock_tree_built 1
read_sdc $::env(PHASE_SEQ_SDC)
estimate_parasitics -placement

repair_timing_helper

detailed_placement
check_placement -verbose
