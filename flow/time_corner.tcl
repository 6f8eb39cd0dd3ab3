# Routed sequencer at one corner
source [file join [file dirname [info script]] read_routed.tcl]

# Start the report
set report $::env(CORNER_REPORT)
set channel [open $report w]
puts $channel "corner $::env(CORNER_NAME)"
puts $channel "liberty $::env(CORNER_LIBERTY)"
puts $channel "parasitics $::env(FINAL_SPEF)"
close $channel

# Append each section under its own header
proc section {report name command} {
  set channel [open $report a]
  puts $channel "== $name"
  close $channel
  uplevel 1 "$command >> $report"
}

section $report setup {report_checks -path_delay max -group_path_count 1 -format full_clock_expanded -fields {slew cap fanout} -digits 4}
section $report hold {report_checks -path_delay min -group_path_count 1 -format full_clock_expanded -fields {slew cap fanout} -digits 4}
section $report worst_setup {report_worst_slack -max -digits 4}
section $report worst_hold {report_worst_slack -min -digits 4}
section $report electrical {report_check_types -max_slew -max_capacitance -max_fanout -violators}
section $report unconstrained {check_setup -verbose -unconstrained_endpoints}
