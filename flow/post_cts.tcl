# SDC_FILE is no longer set at this stage, so the constraints come from a variable of our own.
set ::clock_tree_built 1
source $::env(CT_CONTROL_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
