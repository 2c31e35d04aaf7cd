# ------------------------------------------------------------------------------
# corner_timing.tcl
# Worst setup and hold of the routed logic at one corner
# ------------------------------------------------------------------------------

# One corner in the session, because with several loaded the latency of the
# divided clock mixes them.
read_db $::env(TIMING_ODB)
foreach library $::env(TIMING_LIBS) {
  read_liberty $library
}
read_spef $::env(TIMING_SPEF)

set ::clock_tree_built 1
source $::env(TIMING_SDC)
set_propagated_clock [all_clocks]

# reports
report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} -digits 1 \
  > $::env(TIMING_REPORT)_setup.rpt
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} -digits 1 \
  > $::env(TIMING_REPORT)_hold.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators \
  > $::env(TIMING_REPORT)_electrical.rpt

# host ports, clocks in full, so that the clk_500 pin's own insertion shows
close [open $::env(TIMING_REPORT)_host.rpt w]
foreach delay {min max} {
  foreach ends [list [list -from $host_inputs] [list -to $host_outputs]] {
    report_checks -path_delay $delay {*}$ends -group_path_count 2 -format full_clock -digits 1 \
      >> $::env(TIMING_REPORT)_host.rpt
  }
}

# figures, in ps
puts "corner_timing: setup_slack_ps = [format %.2f [worst_slack -max]]"
puts "corner_timing: hold_slack_ps = [format %.2f [worst_slack -min]]"
