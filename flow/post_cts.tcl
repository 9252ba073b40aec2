# The port budgets follow the clock tree, so the SDC is read again once the tree is built and timing is
# repaired against it here instead of in the stock CTS step.
set ::clock_tree_built 1
source $::env(CAM_CTRL_SDC)
repair_timing_helper
detailed_placement
