# Sign-off figures of the routed klastep_ctrl in a session of one corner: worst setup and hold
# slack at the slow or fast corner (Liberty, the flow's extraction, the SDC with its 5% derate),
# or the power at the typical corner from one conversion's activity (REPORT_CORNER = typ).
set res $::env(REPORT_RESULTS)
set corner $::env(REPORT_CORNER)
read_db $res/6_final.odb
read_liberty $::env(REPORT_LIB)
read_sdc $::env(KLASTEP_ROOT)/flow/constraint.sdc
set_propagated_clock [all_clocks]
read_spef $res/6_final.spef
if { $corner == "typ" } {
  read_vcd -scope $::env(REPORT_VCD_SCOPE) $::env(REPORT_VCD)
  report_power -digits 6
} else {
  check_setup -verbose
  report_checks -path_delay max -digits 3
  report_checks -path_delay min -digits 3
  puts [format "setup_slack_ns = %.4f" [sta::time_sta_ui [sta::worst_slack_cmd max]]]
  puts [format "hold_slack_ns = %.4f" [sta::time_sta_ui [sta::worst_slack_cmd min]]]
}
