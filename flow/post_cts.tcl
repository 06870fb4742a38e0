# Timing repair once the tree is built, so that port budgets count from its mean arrival
set ::clock_tree_built 1
source $::env(MEISA_SDC)
repair_timing_helper
detailed_placement
