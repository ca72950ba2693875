source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

set corner $::env(CORNERS)
set report $::env(REPORTS_DIR)/6_slack_$corner.rpt
set stream [open $report.part w]
puts $stream "corner $corner"
close $stream
report_worst_slack -max -digits 4 >> $report.part
report_worst_slack -min -digits 4 >> $report.part
file rename -force $report.part $report
