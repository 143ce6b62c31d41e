# the SDC's port delays follow the mean arrival of the tree just built
set ::clock_tree_built 1
read_sdc $::env(CONSTRAINT_SDC)
repair_timing_helper
detailed_placement
