# Input delays count from TCLK at the pin, so the constraints are read again with the
# tree built before timing is repaired
set ::clock_tree_built 1
source $::env(SEQ_FLOW_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
