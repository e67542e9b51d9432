# ============================================================================
# corner_slack.tcl   Worst setup and hold slack at one corner
# ============================================================================

read_liberty $::env(CORNER_LIBERTY)
read_db      $::env(FLOW_RESULTS)/6_final.odb
read_spef    $::env(FLOW_RESULTS)/6_final.spef
read_sdc     $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# Worst paths
report_checks -path_delay max -fields {slew cap} -digits 4
report_checks -path_delay min -fields {slew cap} -digits 4

# Figures
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
