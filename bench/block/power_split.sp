noaburst supply energy of each block on the power bench's accesses

* The stimulus and window are the power bench's. VPWR only sets the level that the
* measures use, and each block draws from its own source.

.include ../../spice/noaburst.sp
.include ../trim_code.sp

* supplies: the macro's own, and the host's for buffers and loads
vvpwr vpwr 0 {vdd}
vhost vhost 0 {vdd}

* static trim pins
vtrim0 trim0_source 0 {vdd*trim0}
vtrim1 trim1_source 0 {vdd*trim1}
vtrim2 trim2_source 0 {vdd*trim2}

* host buffers from the sources to the pins
xbuffer_clk clk_source 0 0 vhost vhost clk sky130_fd_sc_hd__buf_2
xbuffer_rst_n rst_n_source 0 0 vhost vhost rst_n sky130_fd_sc_hd__buf_2
xbuffer_en en_source 0 0 vhost vhost en sky130_fd_sc_hd__buf_2
xbuffer_we we_source 0 0 vhost vhost we sky130_fd_sc_hd__buf_2
xbuffer_last last_source 0 0 vhost vhost last sky130_fd_sc_hd__buf_2
xbuffer_burst_en burst_en_source 0 0 vhost vhost burst_en sky130_fd_sc_hd__buf_2
xbuffer_addr0 addr0_source 0 0 vhost vhost addr0 sky130_fd_sc_hd__buf_2
xbuffer_addr1 addr1_source 0 0 vhost vhost addr1 sky130_fd_sc_hd__buf_2
xbuffer_addr2 addr2_source 0 0 vhost vhost addr2 sky130_fd_sc_hd__buf_2
xbuffer_addr3 addr3_source 0 0 vhost vhost addr3 sky130_fd_sc_hd__buf_2
xbuffer_addr4 addr4_source 0 0 vhost vhost addr4 sky130_fd_sc_hd__buf_2
xbuffer_addr5 addr5_source 0 0 vhost vhost addr5 sky130_fd_sc_hd__buf_2
xbuffer_din0 din0_source 0 0 vhost vhost din0 sky130_fd_sc_hd__buf_2
xbuffer_din1 din1_source 0 0 vhost vhost din1 sky130_fd_sc_hd__buf_2
xbuffer_din2 din2_source 0 0 vhost vhost din2 sky130_fd_sc_hd__buf_2
xbuffer_din3 din3_source 0 0 vhost vhost din3 sky130_fd_sc_hd__buf_2
xbuffer_trim0 trim0_source 0 0 vhost vhost trim0 sky130_fd_sc_hd__buf_2
xbuffer_trim1 trim1_source 0 0 vhost vhost trim1 sky130_fd_sc_hd__buf_2
xbuffer_trim2 trim2_source 0 0 vhost vhost trim2 sky130_fd_sc_hd__buf_2

* macro with one supply source for each block
.subckt noaburst_split CLK RST_N EN WE LAST BURST_EN ADDR0 ADDR1 ADDR2 ADDR3 ADDR4 ADDR5
+ DIN0 DIN1 DIN2 DIN3 DOUT0 DOUT1 DOUT2 DOUT3 READY TRIM0 TRIM1 TRIM2
+ VCLOCK VLATCH VCHAIN VDRIVE VTIMING VDECODER VARRAY VSLICE VOUTPUT VGND
xcore CLK RST_N EN WE LAST BURST_EN ADDR0 ADDR1 ADDR2 ADDR3 ADDR4 ADDR5
+ DIN0 DIN1 DIN2 DIN3 DOUT0 DOUT1 DOUT2 DOUT3 READY TRIM0 TRIM1 TRIM2
+ VCLOCK VLATCH VCHAIN VDRIVE VTIMING VDECODER VARRAY VSLICE VOUTPUT VGND noaburst_core
.ends

vsupply_clock supply_clock 0 {vdd}
vsupply_latch supply_latch 0 {vdd}
vsupply_chain supply_chain 0 {vdd}
vsupply_drive supply_drive 0 {vdd}
vsupply_timing supply_timing 0 {vdd}
vsupply_decoder supply_decoder 0 {vdd}
vsupply_array supply_array 0 {vdd}
vsupply_slice supply_slice 0 {vdd}
vsupply_output supply_output 0 {vdd}

xdut clk rst_n en we last burst_en addr0 addr1 addr2 addr3 addr4 addr5
+ din0 din1 din2 din3 dout0 dout1 dout2 dout3 ready trim0 trim1 trim2
+ supply_clock supply_latch supply_chain supply_drive supply_timing supply_decoder supply_array supply_slice supply_output 0 noaburst_split

* output loads: 10 fF of wire and a host register
cdout0 dout0 0 10f
cdout1 dout1 0 10f
cdout2 dout2 0 10f
cdout3 dout3 0 10f
cready ready 0 10f
xregister0 clk dout0 0 0 vhost vhost register0 sky130_fd_sc_hd__dfxtp_1
xregister1 clk dout1 0 0 vhost vhost register1 sky130_fd_sc_hd__dfxtp_1
xregister2 clk dout2 0 0 vhost vhost register2 sky130_fd_sc_hd__dfxtp_1
xregister3 clk dout3 0 0 vhost vhost register3 sky130_fd_sc_hd__dfxtp_1
xregister_ready clk ready 0 0 vhost vhost register_ready sky130_fd_sc_hd__dfxtp_1

.include ../../tests/cases/power_split.sp
.end
