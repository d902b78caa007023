# the flow drops SDC_FILE after synthesis, so the constraints come in under FLOW_SDC
set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
