# Routed order monitor, one Liberty corner a session
set results $::env(CTRL_RESULTS)
read_liberty $::env(CTRL_LIB)
read_db $results/6_final.odb
set ::clock_tree_built 1
read_sdc $::env(CTRL_SDC)
read_spef $results/6_final.spef

report_checks -path_delay max -digits 3 -format full_clock_expanded
report_checks -path_delay min -digits 3 -format full_clock_expanded
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
