# ----------------------------------------------------------------------------
# post_cts.tcl  Timing repair once the clock tree is built
# ----------------------------------------------------------------------------
# The flow drops SDC_FILE before this stage, so the constraints come in under
# CONTROLLER_SDC. Read again after the tree, they put the port delays on
# propagated clocks.
set ::clock_tree_built 1
read_sdc $::env(CONTROLLER_SDC)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
