# Port delays count from the mean clock arrival once the tree is built, so the SDC is read
# again here and timing is repaired against it instead of inside cts.tcl.
set ::clock_tree_built 1
source $::env(LOGIC_SDC)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
