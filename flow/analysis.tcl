# noaburst controller delays and power after the flow

set results $::env(FLOW_RESULTS)
set ::report_file $::env(ANALYSIS_REPORT)

# design, corners and parasitics
define_corners slow fast typical
read_liberty -corner slow $::env(SLOW_LIB_FILES)
read_liberty -corner fast $::env(FAST_LIB_FILES)
read_liberty -corner typical $::env(TYPICAL_LIB_FILES)
read_db $results/6_final.odb
read_sdc $results/6_1_fill.sdc
source $::env(FLOW_SOURCE)/derate.tcl
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# port delays from zero, so that arrival is delay
# The clock stays propagated, so a path from a register starts at the edge on clk.
set inputs [delete_from_list [all_inputs] [get_ports clk]]
set decisions [get_ports {pre wl rd hrd wr col[*] row[*] hold[*]}]
set_input_delay 0 -clock clock $inputs
set_output_delay 0 -clock clock [all_outputs]

close [open $::report_file w]
proc section {name} {
  set report [open $::report_file a]
  puts $report "## $name"
  close $report
}

# controller delays
section "input to decision, slow, max"
report_checks -from $inputs -to $decisions -path_delay max -scenes slow -format end -digits 4 >> $::report_file
section "clock to decision, slow, max"
report_checks -from [all_registers -clock_pins] -to $decisions -path_delay max -scenes slow -format end -digits 4 >> $::report_file
section "input to decision, slow, min"
report_checks -from $inputs -to $decisions -path_delay min -scenes slow -format end -digits 4 >> $::report_file
section "input to decision, fast, min"
report_checks -from $inputs -to $decisions -path_delay min -scenes fast -format end -digits 4 >> $::report_file
section "input to decision, typical, max"
report_checks -from $inputs -to $decisions -path_delay max -scenes typical -format end -digits 4 >> $::report_file
section "clock to decision, typical, max"
report_checks -from [all_registers -clock_pins] -to $decisions -path_delay max -scenes typical -format end -digits 4 >> $::report_file
section "input to decision, fast, max"
report_checks -from $inputs -to $decisions -path_delay max -scenes fast -format end -digits 4 >> $::report_file
section "clock to decision, fast, max"
report_checks -from [all_registers -clock_pins] -to $decisions -path_delay max -scenes fast -format end -digits 4 >> $::report_file
section "clock to decision, fast, min"
report_checks -from [all_registers -clock_pins] -to $decisions -path_delay min -scenes fast -format end -digits 4 >> $::report_file

# power at typical on the power bench's activity
read_vcd -scope power_bench/dut $::env(ACTIVITY_VCD)
section "power, typical"
report_power -scene typical -digits 6 >> $::report_file
