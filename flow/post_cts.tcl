# port delays count from the built tree, so read the constraints again before repairing
set ::clock_tree_built 1
source $::env(EDGE_COMB_SDC)
estimate_parasitics -placement

repair_timing_helper

source [file join [file dirname [info script]] tie_padding.tcl]
detailed_placement
check_placement -verbose
estimate_parasitics -placement
