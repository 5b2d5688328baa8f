# The constraints are read again once the tree is built, so that repair sees its latency.
set ::clock_tree_built 1
read_sdc $::env(WAKRAM_SDC)
repair_timing_helper
detailed_placement
