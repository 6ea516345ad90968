# Timing repair after the clock tree

# SDC_FILE is unset in this stage, so the path comes in ANNEXRAIL_SDC.
set ::clock_tree_built 1
source $::env(ANNEXRAIL_SDC)
estimate_parasitics -placement

repair_timing_helper

set_placement_padding -global \
  -left $::env(CELL_PAD_IN_SITES_DETAIL_PLACEMENT) \
  -right $::env(CELL_PAD_IN_SITES_DETAIL_PLACEMENT)
detailed_placement
check_placement -verbose
estimate_parasitics -placement
