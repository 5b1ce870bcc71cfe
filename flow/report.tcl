# Timing of the routed calibration logic at the kit's slow and fast corners, for flow/run.sh.
# Reads the flow's final database, extracts its wires with OpenRCX at the kit's RC corners
# ($PDK_ROOT/ihp-sg13g2/libs.tech/librelane/openrcx: max rules with the slow Liberty, min rules
# with the fast one), reads the project's SDC (with its 5 % derate) and prints the worst setup
# and hold slack over both corners ("worst slack max|min"), and each corner's report.
set results $::env(FLOW_RESULTS)
set reports $::env(FLOW_REPORTS)
set rules   $::env(FLOW_RCX_DIR)
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_db $results/6_final.odb

foreach {corner rc} {slow max fast min} {
  define_process_corner -ext_model_index 0 X
  extract_parasitics -ext_model_file $rules/ihp-sg13g2.$rc.magic.rules
  write_spef $results/kowgain_${corner}_rc$rc.spef
}
read_sdc $::env(FLOW_SDC)
read_spef -corner slow $results/kowgain_slow_rcmax.spef
read_spef -corner fast $results/kowgain_fast_rcmin.spef
set_propagated_clock [all_clocks]

foreach corner {slow fast} {
  report_checks -path_delay max -scenes $corner -format end -group_path_count 1 > $reports/kowgain_setup_$corner.rpt
  report_checks -path_delay min -scenes $corner -format end -group_path_count 1 > $reports/kowgain_hold_$corner.rpt
  report_checks -path_delay max -scenes $corner -fields {slew capacitance} -digits 4 >> $reports/kowgain_setup_$corner.rpt
  report_checks -path_delay min -scenes $corner -fields {slew capacitance} -digits 4 >> $reports/kowgain_hold_$corner.rpt
}
puts "corner_report_done"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
puts "electrical violators:"
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "electrical_done"
