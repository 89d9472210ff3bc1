# typical library, activity of the high range from a gate-level run
set results $::env(RESULTS_DIR)
set reports $::env(REPORTS_DIR)

read_liberty $::env(SEQ_LIB)
read_db $results/6_final.odb
read_sdc $::env(SEQ_SDC)
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]
read_vcd -scope sakmix_seq_activity/dut $::env(SEQ_VCD)

set report $reports/seq_power_typ.rpt
set out [open $report w]
puts $out "liberty $::env(SEQ_LIB)"
puts $out "activity $::env(SEQ_VCD)"
close $out
report_activity_annotation >> $report
report_parasitic_annotation >> $report
report_power -digits 6 >> $report
