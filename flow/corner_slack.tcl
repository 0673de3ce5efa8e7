# ==========================================================================================
# corner_slack.tcl        worst slack of the routed logic at one corner
# ==========================================================================================
# tools/bin/flow runs this through the flow's `make run` with CORNERS set to one corner, as
# sign-off times: with both corners in one session a divided clock takes the slow corner's
# latency up to its divider at the fast one too.
source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

set corner $::env(CORNERS)
set report [open $::env(REPORTS_DIR)/6_slack_$corner.rpt w]
puts $report "# corner  setup_slack_ns  hold_slack_ns"
puts $report [format "%-8s  %14.4f  %13.4f" $corner [worst_slack -max] [worst_slack -min]]
close $report
