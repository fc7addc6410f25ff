# Timing repair on the built clock tree

# read the constraints again with the clocks propagated
set ::clock_tree_built 1
read_sdc $::env(KERLA_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
