# Timing of the routed calibration logic at the kit's slow and fast corners, for flow/run.sh.
# Reads the flow's final database and its RCX parasitics (6_final.spef) and the project's SDC
# (with its 5 % derate); prints the worst setup and hold slack over both corners, and each
# corner's own, in ns.
set results $::env(FLOW_RESULTS)
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_db $results/6_final.odb
read_sdc $::env(FLOW_SDC)
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

foreach corner {slow fast} {
  report_checks -path_delay max -scenes $corner -format end -group_path_count 1 > $::env(FLOW_REPORTS)/kowgain_setup_$corner.rpt
  report_checks -path_delay min -scenes $corner -format end -group_path_count 1 > $::env(FLOW_REPORTS)/kowgain_hold_$corner.rpt
  report_checks -path_delay max -scenes $corner -fields {slew capacitance} -digits 4 >> $::env(FLOW_REPORTS)/kowgain_setup_$corner.rpt
  report_checks -path_delay min -scenes $corner -fields {slew capacitance} -digits 4 >> $::env(FLOW_REPORTS)/kowgain_hold_$corner.rpt
}
puts "corner_report_done"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators
