# repair with the tree built and the constraints read again
set ::clock_tree_built 1
source $::env(TRIM_SDC)
repair_timing_helper
detailed_placement
