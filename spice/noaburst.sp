* noaburst top level

.include control.sp
.include timing.sp
.include decoder.sp
.include array.sp
.include slice.sp

.subckt noaburst CLK RST_N EN WE LAST BURST_EN ADDR0 ADDR1 ADDR2 ADDR3 ADDR4 ADDR5
+ DIN0 DIN1 DIN2 DIN3 DOUT0 DOUT1 DOUT2 DOUT3 READY TRIM0 TRIM1 TRIM2 VPWR VGND

* blocks on one supply
xcore CLK RST_N EN WE LAST BURST_EN ADDR0 ADDR1 ADDR2 ADDR3 ADDR4 ADDR5
+ DIN0 DIN1 DIN2 DIN3 DOUT0 DOUT1 DOUT2 DOUT3 READY TRIM0 TRIM1 TRIM2
+ VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VGND noaburst_core

.ends noaburst

* Each block has its own supply pin, so the power split bench can read every block's current.
.subckt noaburst_core CLK RST_N EN WE LAST BURST_EN ADDR0 ADDR1 ADDR2 ADDR3 ADDR4 ADDR5
+ DIN0 DIN1 DIN2 DIN3 DOUT0 DOUT1 DOUT2 DOUT3 READY TRIM0 TRIM1 TRIM2
+ VPWR_CLOCK VPWR_LATCH VPWR_CHAIN VPWR_DRIVE VPWR_TIMING VPWR_DECODER VPWR_ARRAY VPWR_SLICE VPWR_OUTPUT VGND

* clock buffer
xclock CLK VGND VGND VPWR_CLOCK VPWR_CLOCK clock sky130_fd_sc_hd__clkbuf_2

* burst controller
xcontrol clock RST_N EN WE LAST BURST_EN ADDR0 ADDR1 ADDR2 ADDR3 ADDR4 ADDR5 ready_int
+ c_pre c_wl c_rd c_hrd c_wr c_col0 c_col1 c_row0 c_row1 c_row2 c_row3
+ c_hold0 c_hold1 c_hold2 c_hold3 VPWR_TIMING control

* decision latches and pulses
xtiming clock TRIM0 TRIM1 TRIM2 c_pre c_wl c_rd c_hrd c_wr c_col0 c_col1
+ c_row0 c_row1 c_row2 c_row3 c_hold0 c_hold1 c_hold2 c_hold3 DIN0 DIN1 DIN2 DIN3
+ pcb dleqb sel0 sel1 sel2 sel3 sae wde keepb0 keepb1 keepb2 keepb3
+ hold0 hold1 hold2 hold3 ra0 ra1 ra2 ra3 wlen d0 d1 d2 d3 VPWR_LATCH VPWR_CHAIN VPWR_DRIVE VPWR_TIMING VGND timing

* row decoder
xdecoder ra0 ra1 ra2 ra3 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11
+ wl12 wl13 wl14 wl15 VPWR_DECODER VGND decoder

* cell array
xarray bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 VPWR_ARRAY VGND array

* I/O slices, bit b on columns 4b to 4b + 3
xslice0 bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 pcb keepb0 keepb1 keepb2 keepb3
+ hold0 hold1 hold2 hold3 sel0 sel1 sel2 sel3 dleqb wde d0 sae q0 VPWR_SLICE VGND slice
xslice1 bl4 bl5 bl6 bl7 blb4 blb5 blb6 blb7 pcb keepb0 keepb1 keepb2 keepb3
+ hold0 hold1 hold2 hold3 sel0 sel1 sel2 sel3 dleqb wde d1 sae q1 VPWR_SLICE VGND slice
xslice2 bl8 bl9 bl10 bl11 blb8 blb9 blb10 blb11 pcb keepb0 keepb1 keepb2 keepb3
+ hold0 hold1 hold2 hold3 sel0 sel1 sel2 sel3 dleqb wde d2 sae q2 VPWR_SLICE VGND slice
xslice3 bl12 bl13 bl14 bl15 blb12 blb13 blb14 blb15 pcb keepb0 keepb1 keepb2 keepb3
+ hold0 hold1 hold2 hold3 sel0 sel1 sel2 sel3 dleqb wde d3 sae q3 VPWR_SLICE VGND slice

* output drivers
xdout0 q0 VGND VGND VPWR_OUTPUT VPWR_OUTPUT DOUT0 sky130_fd_sc_hd__buf_2
xdout1 q1 VGND VGND VPWR_OUTPUT VPWR_OUTPUT DOUT1 sky130_fd_sc_hd__buf_2
xdout2 q2 VGND VGND VPWR_OUTPUT VPWR_OUTPUT DOUT2 sky130_fd_sc_hd__buf_2
xdout3 q3 VGND VGND VPWR_OUTPUT VPWR_OUTPUT DOUT3 sky130_fd_sc_hd__buf_2
xready ready_int VGND VGND VPWR_OUTPUT VPWR_OUTPUT READY sky130_fd_sc_hd__buf_2

* control wires across the four slices, 40 um at 0.15 fF/um
cpcb pcb VGND 6f
cdleqb dleqb VGND 6f
csae sae VGND 6f
cwde wde VGND 6f
csel0 sel0 VGND 6f
csel1 sel1 VGND 6f
csel2 sel2 VGND 6f
csel3 sel3 VGND 6f
ckeepb0 keepb0 VGND 6f
ckeepb1 keepb1 VGND 6f
ckeepb2 keepb2 VGND 6f
ckeepb3 keepb3 VGND 6f
chold0 hold0 VGND 6f
chold1 hold1 VGND 6f
chold2 hold2 VGND 6f
chold3 hold3 VGND 6f

* word-line enable along the decoder, 27.2 um
cwlen wlen VGND 4.1f

.ends noaburst_core
