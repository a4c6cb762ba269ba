# Repair after the clock tree

# read the SDC again, now with propagated clocks
set ::clock_tree_built 1
read_sdc $::env(LOGIC_SDC)

repair_timing_helper
detailed_placement
