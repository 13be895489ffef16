# one corner a session, so that no clock latency mixes corners
set corner $::env(SEQ_CORNER)
set out $::env(SEQ_OUT)

read_db $::env(SEQ_ODB)
read_liberty $::env(SEQ_LIB)

# parasitics of the routed wires at this corner's RC
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(SEQ_RCX)
write_spef $out/$corner.spef
read_spef $out/$corner.spef

read_sdc $::env(SEQ_SDC)
set_propagated_clock [all_clocks]

check_setup -verbose > $out/${corner}_check.rpt

foreach {check delay} {setup max hold min} {
  set report $out/${corner}_$check.rpt
  report_checks -path_delay $delay -group_path_count 100 -endpoint_path_count 1 \
    -fields {slew cap} -digits 4 > $report
  report_worst_slack -$delay -digits 4 >> $report
}
