# repair with the built tree's latencies
set ::clock_tree_built 1
source $::env(BK_SDC)
repair_timing_helper
detailed_placement
