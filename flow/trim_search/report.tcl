# worst slacks of the routed trim_search, one corner an OpenROAD run
foreach lib $::env(LIB_FILES) { read_liberty $lib }
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)

# The platform has one set of extraction rules, at nominal RC. Each corner scales the extracted wiring
# by RC_FACTOR (max RC at slow, min RC at fast), because sign-off's RC corners sit about 11% from nominal.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
adjust_rc -res_factor $::env(RC_FACTOR) -cc_factor $::env(RC_FACTOR) -gndc_factor $::env(RC_FACTOR)
write_spef $::env(REPORT_PREFIX).spef
read_spef $::env(REPORT_PREFIX).spef
set_propagated_clock [all_clocks]

# Unclocked registers or unconstrained endpoints would leave a slack that covers too little.
puts "check_setup begin"
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks
puts "check_setup end"

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -group_path_count 5 -digits 4 > $::env(REPORT_PREFIX)_setup.rpt
report_checks -path_delay min -group_path_count 5 -digits 4 > $::env(REPORT_PREFIX)_hold.rpt
