# one corner per session, so that no clock latency mixes two corners
foreach liberty $::env(TIMING_LIBERTY) {
  read_liberty $liberty
}
read_db $::env(TIMING_ODB)
read_spef $::env(TIMING_SPEF)
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]
set sta_recovery_removal_checks_enabled 1

check_setup -verbose
report_checks -path_delay max -group_path_count 5 -fields {slew cap input_pins} -digits 3
report_checks -path_delay min -group_path_count 5 -fields {slew cap input_pins} -digits 3

puts "setup_slack_ns = [format %.4f [sta::worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [sta::worst_slack -min]]"
