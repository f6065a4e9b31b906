# port delays now count from the mean clock arrival
set ::clock_tree_built 1
read_sdc $::env(TRACYC_SDC)
estimate_parasitics -placement

repair_timing_helper

detailed_placement
check_placement -verbose
