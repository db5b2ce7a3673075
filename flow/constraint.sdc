# noaburst controller constraints

current_design noaburst_ctrl

# interface figures, in ns
# The clock buffer is the macro's clkbuf_2 from CLK to the controller's clk. The latch window
# is that of the decision latches referred to CLK. Both are bench/interface/latch_window.sp
# at ss and ff (1.62 V at -40 C, 1.98 V at 125 C).
set period 10.0
set clock_buffer {ss 0.1428 ff 0.0793}
set latch_setup {ss 0.1533 ff 0.0269}
set latch_hold {ss 0.3907 ff 0.1914}

# The host changes its inputs 2 ns after CLK at the latest, and a host dfxtp_1's
# clock-to-output after CLK at the earliest (Liberty, lightest load).
set host_latest 2.0
set host_earliest {ss 0.548 ff 0.175}

# READY passes the macro's buf_2 to a host register, which samples it at the next CLK edge.
# The budget covers the clock buffer, that buf_2 and the register's setup at ss (Liberty).
set ready_budget 1.2

create_clock -name clock -period $period [get_ports clk]

# referred to the controller's clk
# Each bound takes the more demanding corner, because one SDC serves both corners.
proc worst {pairs compare} {
  set values [dict values $pairs]
  return [expr "$compare\([join $values ,]\)"]
}
set latest_input [expr {$host_latest - [worst $clock_buffer min]}]
set earliest_input [worst [dict map {corner value} $host_earliest {expr {$value - [dict get $clock_buffer $corner]}}] min]
set decision_setup [worst [dict map {corner value} $latch_setup {expr {$value + [dict get $clock_buffer $corner]}}] max]
set decision_hold [worst [dict map {corner value} $latch_hold {expr {$value - [dict get $clock_buffer $corner]}}] max]

# host inputs
set inputs [delete_from_list [all_inputs] [get_ports clk]]
set_input_delay -max $latest_input -clock clock $inputs
set_input_delay -min $earliest_input -clock clock $inputs

# decisions into the latches
set decisions [get_ports {pre wl rd hrd wr col[*] row[*] hold[*]}]
set_output_delay -max $decision_setup -clock clock $decisions
set_output_delay -min [expr {-$decision_hold}] -clock clock $decisions

# READY to the host
# Its earliest change is at the controller's clk, later than the host register's hold after CLK.
set_output_delay -max $ready_budget -clock clock [get_ports ready]
set_output_delay -min 0 -clock clock [get_ports ready]

set_load 0.01 [all_outputs]

# derate and port drivers
# They are in flow/derate.tcl, which the flow applies after every read of this file,
# because write_sdc drops them.
