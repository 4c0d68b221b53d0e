# ------------------------------------------------------------------------------
# post_cts.tcl  Timing repair once the clock tree is built (POST_CTS_TCL)
# ------------------------------------------------------------------------------

# The stock repair after the tree is skipped and runs here instead, with the
# SDC read again once the tree exists, so port budgets count from the
# registers' mean clock arrival
set ::clock_tree_built 1
source $::env(SEQ_SDC_FILE)

estimate_parasitics -placement
repair_timing_helper

set_placement_padding -global \
    -left $::env(CELL_PAD_IN_SITES_DETAIL_PLACEMENT) \
    -right $::env(CELL_PAD_IN_SITES_DETAIL_PLACEMENT)
source $::env(SEQ_PADDING_TCL)
detailed_placement
check_placement -verbose
estimate_parasitics -placement
report_worst_slack -max
report_worst_slack -min
