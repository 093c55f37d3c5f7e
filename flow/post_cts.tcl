# Timing repair after the clock tree

# The SDC switches to propagated clocks once the tree is built.
set ::clock_tree_built 1
read_sdc $::env(DLL_SDC_FILE)
repair_timing_helper
detailed_placement
check_placement -verbose
