# After the clock tree (POST_CTS_TCL): the SDC again, now that the clk500 port budgets
# can count from the registers' mean clock arrival, then the repair that cts.tcl skips
# (SKIP_CTS_REPAIR_TIMING = 1). ORFS has unset SDC_FILE by this stage, hence ERDWIN_SDC.
set ::clock_tree_built 1
source $::env(ERDWIN_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
