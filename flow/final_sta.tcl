# one corner alone on the final database: its Liberty, the extracted parasitics, the constraints with the built tree
set corner $::env(SEQ_CORNER)
foreach liberty $::env([string toupper $corner]_LIB_FILES) {
  read_liberty $liberty
}
read_db $::env(RESULTS_DIR)/6_final.odb
set ::clock_tree_built 1
read_sdc $::env(SEQ_SDC)
read_spef $::env(RESULTS_DIR)/6_final.spef

# report
set report $::env(REPORTS_DIR)/seq_sta_$corner.rpt
report_worst_slack -max -digits 4 > $report
report_worst_slack -min -digits 4 >> $report
check_setup -verbose -unconstrained_endpoints -loops -generated_clocks >> $report
report_checks -path_delay max -group_path_count 3 -format end >> $report
report_checks -path_delay min -group_path_count 3 -format end >> $report
report_checks -path_delay max -fields {slew cap} -digits 3 >> $report
report_checks -path_delay min -fields {slew cap} -digits 3 >> $report
