# Routed logic at one corner

read_liberty $::env(STA_LIBERTY)
read_db $::env(STA_ODB)
set ::clock_tree_built 1
read_sdc $::env(STA_SDC)
read_spef $::env(STA_SPEF)

# Worst slacks, then the paths behind them
set report $::env(STA_REPORT)
set channel [open $report w]
puts $channel "corner $::env(STA_CORNER)"
close $channel
report_worst_slack -max -digits 4 >> $report
report_worst_slack -min -digits 4 >> $report
report_checks -path_delay max -format full_clock_expanded -digits 4 >> $report
report_checks -path_delay min -format full_clock_expanded -digits 4 >> $report
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $report

# Constraint and annotation checks, into the log
check_setup -verbose
report_parasitic_annotation -report_unannotated
