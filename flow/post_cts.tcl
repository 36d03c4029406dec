# repair timing on the built tree
set ::clock_tree_built 1
read_sdc $::env(FT_SDC_FILE)
repair_timing_helper
detailed_placement
