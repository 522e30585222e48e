# ONE CORNER ON THE ROUTED DESIGN
read_liberty $::env(TATREC_LIBERTY)
read_db $::env(TATREC_ODB)
set ::clock_tree_built 1
read_sdc $::env(TATREC_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(TATREC_SPEF)

# PATHS
set report $::env(TATREC_REPORT)
check_setup -verbose > $report
report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} -format full_clock_expanded >> $report
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} -format full_clock_expanded >> $report
report_clock_skew >> $report
report_parasitic_annotation >> $report
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $report

# FIGURES
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
