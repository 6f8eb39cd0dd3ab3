# Routed sequencer power on the frame workload
read_liberty $::env(CORNER_LIBERTY)
read_db $::env(FINAL_ODB)
read_spef $::env(FINAL_SPEF)
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)
read_spef $::env(FINAL_SPEF)

# Annotate the activity of the gate-level run
read_vcd -scope workload_tb/dut $::env(WORKLOAD_VCD)

set channel [open $::env(POWER_REPORT) w]
puts $channel "power $::env(CORNER_NAME) [file tail $::env(WORKLOAD_VCD)]"
close $channel
report_power >> $::env(POWER_REPORT)
