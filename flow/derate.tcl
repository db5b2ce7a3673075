# noaburst controller derate and port drivers

# write_sdc drops both, so every flow step applies them again after it reads its SDC.
set_timing_derate -late 1.05
set_timing_derate -early 0.95
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [delete_from_list [all_inputs] [get_ports clk]]
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_2 -pin X [get_ports clk]
