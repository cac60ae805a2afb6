# timing repair on the built tree, with the port delays and derates of the SDC applied again
set ::clock_tree_built 1
source $::env(MEKAR_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
