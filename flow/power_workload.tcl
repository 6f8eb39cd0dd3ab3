# Routed sequencer power on the frame workload
source [file join [file dirname [info script]] read_routed.tcl]

# Annotate the activity of the gate-level run
read_vcd -scope workload_tb/dut $::env(WORKLOAD_VCD)

set channel [open $::env(POWER_REPORT) w]
puts $channel "power $::env(CORNER_NAME) [file tail $::env(WORKLOAD_VCD)]"
close $channel
report_power >> $::env(POWER_REPORT)
