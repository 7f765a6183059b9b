# Timing repair after the tree, with the port budgets counted from its mean arrival: the
# constraints are read again first, so the stock step's own repair is skipped.
set ::clock_tree_built 1
read_sdc $::env(AUTSSP_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
