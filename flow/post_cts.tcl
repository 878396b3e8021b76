# ==============================================================================
# post_cts.tcl  --  timing repair on the built clock tree
# ==============================================================================

# The stock flow has dropped SDC_FILE by this stage, so the constraints come
# from KW_SDC.
set ::clock_tree_built 1
source $::env(KW_SDC)

estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
