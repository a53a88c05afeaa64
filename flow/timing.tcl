# DESIGN
foreach liberty $::env(LIBERTY) {
  read_liberty $liberty
}
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(SDC)
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# CONSTRAINT CHECK
set setup_check $::env(REPORT).check
check_setup -no_clock -unconstrained_endpoints -loops > $setup_check
set channel [open $setup_check]
set complaints [string trim [read $channel]]
close $channel
if { $complaints ne "" } {
  error "check_setup: $complaints"
}

# SLACK
set report [open $::env(REPORT) w]
puts $report "liberty [join $::env(LIBERTY)]"
puts $report "setup_slack_ns [format %.4f [sta::worst_slack -max]]"
puts $report "hold_slack_ns [format %.4f [sta::worst_slack -min]]"
close $report

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
