# Slack of the finished block at one corner, with that corner's Liberty alone
set corner $::env(TIMING_CORNER)
set report $::env(REPORTS_DIR)/6_corner_$corner.rpt

foreach library $::env([string toupper $corner]_LIB_FILES) {
  read_liberty $library
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

# constraints as applied, derates included
write_sdc -no_timestamp $::env(REPORTS_DIR)/6_corner_$corner.sdc

file delete $report
report_worst_slack -max -digits 4 >> $report
report_worst_slack -min -digits 4 >> $report
report_tns -max -digits 4 >> $report
report_tns -min -digits 4 >> $report

# paths and unconstrained endpoints, for reading
report_checks -path_delay max -format full_clock_expanded -digits 4 >> $::env(REPORTS_DIR)/6_corner_${corner}_paths.rpt
report_checks -path_delay min -format full_clock_expanded -digits 4 >> $::env(REPORTS_DIR)/6_corner_${corner}_paths.rpt
check_setup -verbose >> $::env(REPORTS_DIR)/6_corner_${corner}_paths.rpt
