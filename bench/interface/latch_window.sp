noaburst decision latch and write data windows at the CLK pin

.include ../../spice/timing.sp
.include ../trim_code.sp

vvdd vdd 0 {vdd}

* clock through a host buffer and the macro's clock buffer
* The clkbuf_16 stands for the root of the controller's clock tree, which the flow builds.
vclk clk_source 0 pulse(0 {vdd} 5n 0.1n 0.1n 4.9n 10n)
xbuffer_clk clk_source 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
xclock clk 0 0 vdd vdd clock sky130_fd_sc_hd__clkbuf_2
xroot clock 0 0 vdd vdd root sky130_fd_sc_hd__clkbuf_16

* decisions and write data, each from one source through a kit buffer
* Every decision input shares one node, so one crossing times them all. The search moves the
* sources' delays.
vdecision decision_source 0 pulse(0 {vdd} 5n 0.1n 0.1n 9.9n 100n)
vdin din_source 0 pulse(0 0 5n 0.1n 0.1n 9.9n 100n)
xbuffer_decision decision_source 0 0 vdd vdd decision sky130_fd_sc_hd__buf_8
xbuffer_din din_source 0 0 vdd vdd din sky130_fd_sc_hd__buf_4

* static trim pins
vtrim0 trim0_source 0 {vdd*trim0}
vtrim1 trim1_source 0 {vdd*trim1}
vtrim2 trim2_source 0 {vdd*trim2}
xbuffer_trim0 trim0_source 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_2
xbuffer_trim1 trim1_source 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_2
xbuffer_trim2 trim2_source 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_2

xtiming clock trim0 trim1 trim2 decision decision decision decision decision decision decision
+ decision decision decision decision decision decision decision decision din din din din
+ pcb dleqb sel0 sel1 sel2 sel3 sae wde keepb0 keepb1 keepb2 keepb3 hold0 hold1 hold2 hold3
+ ra0 ra1 ra2 ra3 wlen d0 d1 d2 d3 vdd vdd vdd vdd 0 timing

* control wires across the four slices, as in the macro
cpcb pcb 0 6f
cdleqb dleqb 0 6f
csae sae 0 6f
cwde wde 0 6f
csel0 sel0 0 6f
csel1 sel1 0 6f
csel2 sel2 0 6f
csel3 sel3 0 6f
ckeepb0 keepb0 0 6f
ckeepb1 keepb1 0 6f
ckeepb2 keepb2 0 6f
ckeepb3 keepb3 0 6f
chold0 hold0 0 6f
chold1 hold1 0 6f
chold2 hold2 0 6f
chold3 hold3 0 6f
cwlen wlen 0 4.1f

* row address to the predecoders and write data to the drivers, estimated
cra0 ra0 0 5f
cra1 ra1 0 5f
cra2 ra2 0 5f
cra3 ra3 0 5f
cd0 d0 0 5f
cd1 d1 0 5f
cd2 d2 0 5f
cd3 d3 0 5f

.include latch_search.sp
.end
