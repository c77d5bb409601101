# ----------------------------------------------------------------------------
# slack.tcl -- worst slack of the routed block at one corner
# ----------------------------------------------------------------------------
# Reads 6_final.odb and the flow's own extraction (6_final.spef) under one corner's Liberty.
read_db $::env(FLOW_RESULTS)/6_final.odb
read_liberty $::env(FLOW_LIBERTY)
read_spef $::env(FLOW_RESULTS)/6_final.spef

set ::clock_tree_built 1
source $::env(REVMAC_SDC)
set_propagated_clock [all_clocks]

# The figures below are printed in ns.
if {abs([sta::unit_scale time] - 1e-9) > 1e-12} {
    error "time unit is [sta::unit_scale time] s, not 1 ns"
}

# ---------------------------------------------------------------- paths
report_parasitic_annotation -report_unannotated
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -violators

# ---------------------------------------------------------------- figures
puts "setup_slack = [format %.4f [worst_slack -max]]"
puts "hold_slack = [format %.4f [worst_slack -min]]"
