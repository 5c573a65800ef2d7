# one corner a session, so that no corner's latency leaks into another's paths
read_db $::env(FINAL_ODB)
foreach library $::env(CORNER_LIBS) {
  read_liberty $library
}
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
read_spef $::env(FINAL_SPEF)

set_timing_derate -early 0.95
set_timing_derate -late 1.05

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
