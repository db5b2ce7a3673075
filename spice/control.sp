* noaburst controller in the transistor runs

* controller delay
* Each corner takes the routed controller's slowest clock-to-decision delay at its own
* supply (flow/run.sh, 5% derate), less the bridges' 60 ps: 6.02 ns with the slow Liberty
* at 1.62 V, 2.62 ns with the typical one at 1.8 V, 1.63 ns with the fast one at 1.98 V.
* The flow is not repeatable to the picosecond: a later run gave 5.91, 2.63 and 1.64 ns.
* The slow figure at 1.8 V would put the register path's decision into the latches' open
* phase, where the intermediate decision toggles the latched levels and adds energy that a
* typical controller never spends. A corner can set control_delay in its params.
.param control_delay={vdd < 1.7 ? 5.96n : vdd < 1.9 ? 2.56n : 1.57n}

.subckt control CLK RST_N EN WE LAST BURST_EN A0 A1 A2 A3 A4 A5 READY C_PRE C_WL C_RD C_HRD C_WR
+ C_COL0 C_COL1 C_ROW0 C_ROW1 C_ROW2 C_ROW3 C_HOLD0 C_HOLD1 C_HOLD2 C_HOLD3 VDD

* input bridges
* The bridges take their levels from the parameter vdd because they cannot sense a node,
* so VDD has nothing attached inside.
ain [CLK RST_N EN WE LAST BURST_EN A5 A4 A3 A2 A1 A0]
+ [d_clk d_rst_n d_en d_we d_last d_burst_en d_a5 d_a4 d_a3 d_a2 d_a1 d_a0] control_in
.model control_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* controller, most significant bit first
alogic [d_clk d_rst_n d_en d_we d_last d_burst_en d_a5 d_a4 d_a3 d_a2 d_a1 d_a0]
+ [d_ready d_pre d_wl d_rd d_hrd d_wr d_col1 d_col0 d_row3 d_row2 d_row1 d_row0 d_hold3 d_hold2 d_hold1 d_hold0]
+ control_logic
.model control_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/noaburst_ctrl.vvp"] delay={control_delay}

* output bridges
aout [d_ready d_pre d_wl d_rd d_hrd d_wr d_col1 d_col0 d_row3 d_row2 d_row1 d_row0 d_hold3 d_hold2 d_hold1 d_hold0]
+ [READY C_PRE C_WL C_RD C_HRD C_WR C_COL1 C_COL0 C_ROW3 C_ROW2 C_ROW1 C_ROW0 C_HOLD3 C_HOLD2 C_HOLD1 C_HOLD0]
+ control_out
.model control_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

.ends
