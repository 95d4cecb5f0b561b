# Port budgets after the tree
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)
estimate_parasitics -placement

# Repair at both corners
repair_timing_helper

# Legalisation
source $::env(SEQUENCER_PADDING_TCL)
set_placement_padding -global \
  -left $::env(CELL_PAD_IN_SITES_DETAIL_PLACEMENT) \
  -right $::env(CELL_PAD_IN_SITES_DETAIL_PLACEMENT)
detailed_placement
check_placement -verbose
estimate_parasitics -placement
