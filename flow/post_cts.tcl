# repair after the clock tree, with the tree's own latencies
set ::clock_tree_built 1
read_sdc $::env(TUMICLK_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
