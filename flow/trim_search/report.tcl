# worst slacks of the routed trim_search, one corner a session
foreach lib $::env(LIB_FILES) { read_liberty $lib }
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

# Unclocked registers or unconstrained endpoints would leave a slack that covers too little.
puts "check_setup begin"
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks
puts "check_setup end"

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -group_path_count 5 -digits 4 > $::env(REPORT_PREFIX)_setup.rpt
report_checks -path_delay min -group_path_count 5 -digits 4 > $::env(REPORT_PREFIX)_hold.rpt
