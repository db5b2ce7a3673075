* noaburst bench host
* Supplies, input buffers, the macro and its output loads, as a host chip would place them.

.include ../spice/noaburst.sp
.include trim_code.sp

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

* macro
xdut clk rst_n en we last burst_en addr0 addr1 addr2 addr3 addr4 addr5
+ din0 din1 din2 din3 dout0 dout1 dout2 dout3 ready trim0 trim1 trim2 vpwr 0 noaburst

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
