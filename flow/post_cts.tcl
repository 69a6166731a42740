# ==========================================================================
# post_cts.tcl : timing repair against the built clock tree
# ==========================================================================

# The SDC is read again so that its port budgets count from the tree's mean
# arrival. ORFS has unset SDC_FILE by this step, so config.mk passes the
# path as LS_CTRL_SDC.
set ::clock_tree_built 1
source $::env(LS_CTRL_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
