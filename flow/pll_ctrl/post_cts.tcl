# post_cts.tcl: the flow's step after the clock tree (POST_CTS_TCL; the flow's own repair there is
# skipped, SKIP_CTS_REPAIR_TIMING = 1). The port budgets count from the mean clock arrival at the
# registers, which exists only now: read the SDC again with the tree marked built, so that its
# input and output delays take their reference pin, then repair setup and hold against them at
# both corners and legalise what the repair moved.

set ::clock_tree_built 1
read_sdc $::env(POWLO_SDC)
estimate_parasitics -placement

repair_timing_helper

set_placement_padding -global \
  -left $::env(CELL_PAD_IN_SITES_DETAIL_PLACEMENT) \
  -right $::env(CELL_PAD_IN_SITES_DETAIL_PLACEMENT)
detailed_placement
check_placement -verbose
estimate_parasitics -placement
report_worst_slack -max
report_worst_slack -min
