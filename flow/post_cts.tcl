# repair against the propagated tree
# SDC_FILE is unset at this stage, so the constraints come through SEQ_SDC.
set ::clock_tree_built 1
read_sdc $::env(SEQ_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
