# After the tree: read the SDC again so port budgets count from its mean arrival,
# then repair setup and hold at both corners and legalise
set ::clock_tree_built 1
source $::env(PAUCAP_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
