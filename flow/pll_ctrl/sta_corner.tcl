# sta_corner.tcl: one corner's timing of the routed pll_ctrl, as sign-off times a block: one
# session with one corner's Liberty loaded. The flow times slow and fast in one session and its
# final report gives one worst slack over both; this gives each corner its own.
#
# Reads, from the environment: POWLO_RESULTS (the flow's results folder: 6_final.odb and the
# extraction of the routed wires, 6_final.spef, by the flow's OpenRCX rules), POWLO_LIB (the
# corner's Liberty), POWLO_SDC (the project's SDC) and POWLO_CORNER (the figures' name).
# Prints `setup_slack_CORNER_ns`, `hold_slack_CORNER_ns` and `power_CORNER_mw` (OpenSTA's
# default activity: 0.1 of the clock's rate at the inputs, propagated through the logic).

set results $::env(POWLO_RESULTS)
set corner  $::env(POWLO_CORNER)

read_db $results/6_final.odb
read_liberty $::env(POWLO_LIB)
read_spef $results/6_final.spef
# The tree is built: the SDC's port budgets take their reference pin (its at_mean_arrival).
set ::clock_tree_built 1
read_sdc $::env(POWLO_SDC)
# The SDC's set_load came after the first read; read the wires again so that it counts.
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# Every path constrained: check_setup lists unclocked registers, unconstrained endpoints and loops.
check_setup -verbose
report_checks -path_delay max -group_path_count 2 -format end
report_checks -path_delay min -group_path_count 2 -format end
report_checks -path_delay max -fields {slew cap fanout}
report_checks -path_delay min -fields {slew cap fanout}
report_power

proc figure {name value} { puts [format "%s = %.4f" $name $value] }
figure setup_slack_${corner}_ns [sta::time_sta_ui [sta::worst_slack_cmd max]]
figure hold_slack_${corner}_ns  [sta::time_sta_ui [sta::worst_slack_cmd min]]
# design_power: internal, switching, leakage and total of the whole design first (W)
figure power_${corner}_mw [expr {[lindex [sta::design_power [sta::cmd_scene]] 3] * 1e3}]
