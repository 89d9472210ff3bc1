# one corner alone, as sign-off times it
set results $::env(RESULTS_DIR)
set reports $::env(REPORTS_DIR)
set corner $::env(SEQ_CORNER)

read_liberty $::env(SEQ_LIB)
read_db $results/6_final.odb
read_sdc $::env(SEQ_SDC)
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

set report $reports/seq_timing_$corner.rpt
set out [open $report w]
puts $out "corner $corner"
puts $out "liberty $::env(SEQ_LIB)"
puts $out "seq_delay_ns $::env(SEQ_DELAY_NS)"
close $out

report_worst_slack -max -digits 4 >> $report
report_worst_slack -min -digits 4 >> $report
report_checks -path_delay max -to [all_outputs] -endpoint_path_count 1 -group_path_count 100 -format end -digits 4 >> $report
report_checks -path_delay min -to [all_outputs] -endpoint_path_count 1 -group_path_count 100 -format end -digits 4 >> $report
report_checks -path_delay max -digits 4 -fields {slew cap} >> $report
report_checks -path_delay min -digits 4 -fields {slew cap} >> $report
report_parasitic_annotation >> $report
