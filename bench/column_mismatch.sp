noaburst column read and write with bitcell mismatch
.param mc_mm_switch=1

.include ../spice/array.sp
.include ../spice/decoder.sp
.include ../spice/slice.sp
.include ../spice/timing.sp
.include trim_code.sp

vdd vdd 0 {vdd}

* cycles from CLK at 5, 15 and 25 ns: read word 0 of row 5, write 0 to it, read it again
vclk clk_src 0 pwl(0 0 5n 0 5.1n {vdd} 10n {vdd} 10.1n 0 15n 0 15.1n {vdd} 20n {vdd} 20.1n 0
+ 25n 0 25.1n {vdd} 30n {vdd} 30.1n 0)

* decisions, changed 2 ns after CLK falls while the latches are transparent
vpre pre_src 0 pwl(0 {vdd} 32n {vdd} 32.1n 0)
vwl wl_src 0 pwl(0 {vdd} 32n {vdd} 32.1n 0)
vrd rd_src 0 pwl(0 {vdd} 12n {vdd} 12.1n 0 22n 0 22.1n {vdd} 32n {vdd} 32.1n 0)
vwr wr_src 0 pwl(0 0 12n 0 12.1n {vdd} 22n {vdd} 22.1n 0)
vrow0 row0_src 0 {vdd}
vrow2 row2_src 0 {vdd}
vtrim0 trim0_src 0 {vdd*trim0}
vtrim1 trim1_src 0 {vdd*trim1}
vtrim2 trim2_src 0 {vdd*trim2}

* host buffers
xbclk clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
xbpre pre_src 0 0 vdd vdd pre sky130_fd_sc_hd__buf_2
xbwl wl_src 0 0 vdd vdd wl sky130_fd_sc_hd__buf_2
xbrd rd_src 0 0 vdd vdd rd sky130_fd_sc_hd__buf_2
xbwr wr_src 0 0 vdd vdd wr sky130_fd_sc_hd__buf_2
xbrow0 row0_src 0 0 vdd vdd row0 sky130_fd_sc_hd__buf_2
xbrow2 row2_src 0 0 vdd vdd row2 sky130_fd_sc_hd__buf_2
xbtrim0 trim0_src 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_2
xbtrim1 trim1_src 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_2
xbtrim2 trim2_src 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_2

* clock buffer and timing block, with no hold, held read or other column
xclock clk 0 0 vdd vdd clock sky130_fd_sc_hd__clkbuf_2
xtiming clock trim0 trim1 trim2 pre wl rd 0 wr 0 0
+ row0 0 row2 0 0 0 0 0 0 0 0 0
+ pcb dleqb sel0 sel1 sel2 sel3 sae wde keepb0 keepb1 keepb2 keepb3
+ hold0 hold1 hold2 hold3 ra0 ra1 ra2 ra3 wlen d0 d1 d2 d3 vdd vdd vdd vdd 0 timing

* decoder, array and slices as in the macro
xdecoder ra0 ra1 ra2 ra3 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11
+ wl12 wl13 wl14 wl15 vdd 0 decoder
xarray bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 array
xslice0 bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 pcb keepb0 keepb1 keepb2 keepb3
+ hold0 hold1 hold2 hold3 sel0 sel1 sel2 sel3 dleqb wde d0 sae q0 vdd 0 slice
xslice1 bl4 bl5 bl6 bl7 blb4 blb5 blb6 blb7 pcb keepb0 keepb1 keepb2 keepb3
+ hold0 hold1 hold2 hold3 sel0 sel1 sel2 sel3 dleqb wde d1 sae q1 vdd 0 slice
xslice2 bl8 bl9 bl10 bl11 blb8 blb9 blb10 blb11 pcb keepb0 keepb1 keepb2 keepb3
+ hold0 hold1 hold2 hold3 sel0 sel1 sel2 sel3 dleqb wde d2 sae q2 vdd 0 slice
xslice3 bl12 bl13 bl14 bl15 blb12 blb13 blb14 blb15 pcb keepb0 keepb1 keepb2 keepb3
+ hold0 hold1 hold2 hold3 sel0 sel1 sel2 sel3 dleqb wde d3 sae q3 vdd 0 slice

* output drivers and their loads
xdout0 q0 0 0 vdd vdd dout0 sky130_fd_sc_hd__buf_2
xdout1 q1 0 0 vdd vdd dout1 sky130_fd_sc_hd__buf_2
xdout2 q2 0 0 vdd vdd dout2 sky130_fd_sc_hd__buf_2
xdout3 q3 0 0 vdd vdd dout3 sky130_fd_sc_hd__buf_2
cdout0 dout0 0 10f
cdout1 dout1 0 10f
cdout2 dout2 0 10f
cdout3 dout3 0 10f

* Row 5 holds 1 in word 0 and the data of the other words; every other row holds the opposite,
* so the fifteen neighbours of each read cell pull on its high line.
.ic v(xarray.xr0c0.q)=0 v(xarray.xr0c1.q)=0 v(xarray.xr0c2.q)=0 v(xarray.xr0c3.qb)=0 v(xarray.xr0c4.q)=0 v(xarray.xr0c5.qb)=0 v(xarray.xr0c6.q)=0 v(xarray.xr0c7.qb)=0 v(xarray.xr0c8.q)=0 v(xarray.xr0c9.qb)=0 v(xarray.xr0c10.qb)=0 v(xarray.xr0c11.q)=0 v(xarray.xr0c12.q)=0 v(xarray.xr0c13.q)=0 v(xarray.xr0c14.qb)=0 v(xarray.xr0c15.q)=0
.ic v(xarray.xr1c0.q)=0 v(xarray.xr1c1.q)=0 v(xarray.xr1c2.q)=0 v(xarray.xr1c3.qb)=0 v(xarray.xr1c4.q)=0 v(xarray.xr1c5.qb)=0 v(xarray.xr1c6.q)=0 v(xarray.xr1c7.qb)=0 v(xarray.xr1c8.q)=0 v(xarray.xr1c9.qb)=0 v(xarray.xr1c10.qb)=0 v(xarray.xr1c11.q)=0 v(xarray.xr1c12.q)=0 v(xarray.xr1c13.q)=0 v(xarray.xr1c14.qb)=0 v(xarray.xr1c15.q)=0
.ic v(xarray.xr2c0.q)=0 v(xarray.xr2c1.q)=0 v(xarray.xr2c2.q)=0 v(xarray.xr2c3.qb)=0 v(xarray.xr2c4.q)=0 v(xarray.xr2c5.qb)=0 v(xarray.xr2c6.q)=0 v(xarray.xr2c7.qb)=0 v(xarray.xr2c8.q)=0 v(xarray.xr2c9.qb)=0 v(xarray.xr2c10.qb)=0 v(xarray.xr2c11.q)=0 v(xarray.xr2c12.q)=0 v(xarray.xr2c13.q)=0 v(xarray.xr2c14.qb)=0 v(xarray.xr2c15.q)=0
.ic v(xarray.xr3c0.q)=0 v(xarray.xr3c1.q)=0 v(xarray.xr3c2.q)=0 v(xarray.xr3c3.qb)=0 v(xarray.xr3c4.q)=0 v(xarray.xr3c5.qb)=0 v(xarray.xr3c6.q)=0 v(xarray.xr3c7.qb)=0 v(xarray.xr3c8.q)=0 v(xarray.xr3c9.qb)=0 v(xarray.xr3c10.qb)=0 v(xarray.xr3c11.q)=0 v(xarray.xr3c12.q)=0 v(xarray.xr3c13.q)=0 v(xarray.xr3c14.qb)=0 v(xarray.xr3c15.q)=0
.ic v(xarray.xr4c0.q)=0 v(xarray.xr4c1.q)=0 v(xarray.xr4c2.q)=0 v(xarray.xr4c3.qb)=0 v(xarray.xr4c4.q)=0 v(xarray.xr4c5.qb)=0 v(xarray.xr4c6.q)=0 v(xarray.xr4c7.qb)=0 v(xarray.xr4c8.q)=0 v(xarray.xr4c9.qb)=0 v(xarray.xr4c10.qb)=0 v(xarray.xr4c11.q)=0 v(xarray.xr4c12.q)=0 v(xarray.xr4c13.q)=0 v(xarray.xr4c14.qb)=0 v(xarray.xr4c15.q)=0
.ic v(xarray.xr5c0.qb)=0 v(xarray.xr5c1.qb)=0 v(xarray.xr5c2.qb)=0 v(xarray.xr5c3.q)=0 v(xarray.xr5c4.qb)=0 v(xarray.xr5c5.q)=0 v(xarray.xr5c6.qb)=0 v(xarray.xr5c7.q)=0 v(xarray.xr5c8.qb)=0 v(xarray.xr5c9.q)=0 v(xarray.xr5c10.q)=0 v(xarray.xr5c11.qb)=0 v(xarray.xr5c12.qb)=0 v(xarray.xr5c13.qb)=0 v(xarray.xr5c14.q)=0 v(xarray.xr5c15.qb)=0
.ic v(xarray.xr6c0.q)=0 v(xarray.xr6c1.q)=0 v(xarray.xr6c2.q)=0 v(xarray.xr6c3.qb)=0 v(xarray.xr6c4.q)=0 v(xarray.xr6c5.qb)=0 v(xarray.xr6c6.q)=0 v(xarray.xr6c7.qb)=0 v(xarray.xr6c8.q)=0 v(xarray.xr6c9.qb)=0 v(xarray.xr6c10.qb)=0 v(xarray.xr6c11.q)=0 v(xarray.xr6c12.q)=0 v(xarray.xr6c13.q)=0 v(xarray.xr6c14.qb)=0 v(xarray.xr6c15.q)=0
.ic v(xarray.xr7c0.q)=0 v(xarray.xr7c1.q)=0 v(xarray.xr7c2.q)=0 v(xarray.xr7c3.qb)=0 v(xarray.xr7c4.q)=0 v(xarray.xr7c5.qb)=0 v(xarray.xr7c6.q)=0 v(xarray.xr7c7.qb)=0 v(xarray.xr7c8.q)=0 v(xarray.xr7c9.qb)=0 v(xarray.xr7c10.qb)=0 v(xarray.xr7c11.q)=0 v(xarray.xr7c12.q)=0 v(xarray.xr7c13.q)=0 v(xarray.xr7c14.qb)=0 v(xarray.xr7c15.q)=0
.ic v(xarray.xr8c0.q)=0 v(xarray.xr8c1.q)=0 v(xarray.xr8c2.q)=0 v(xarray.xr8c3.qb)=0 v(xarray.xr8c4.q)=0 v(xarray.xr8c5.qb)=0 v(xarray.xr8c6.q)=0 v(xarray.xr8c7.qb)=0 v(xarray.xr8c8.q)=0 v(xarray.xr8c9.qb)=0 v(xarray.xr8c10.qb)=0 v(xarray.xr8c11.q)=0 v(xarray.xr8c12.q)=0 v(xarray.xr8c13.q)=0 v(xarray.xr8c14.qb)=0 v(xarray.xr8c15.q)=0
.ic v(xarray.xr9c0.q)=0 v(xarray.xr9c1.q)=0 v(xarray.xr9c2.q)=0 v(xarray.xr9c3.qb)=0 v(xarray.xr9c4.q)=0 v(xarray.xr9c5.qb)=0 v(xarray.xr9c6.q)=0 v(xarray.xr9c7.qb)=0 v(xarray.xr9c8.q)=0 v(xarray.xr9c9.qb)=0 v(xarray.xr9c10.qb)=0 v(xarray.xr9c11.q)=0 v(xarray.xr9c12.q)=0 v(xarray.xr9c13.q)=0 v(xarray.xr9c14.qb)=0 v(xarray.xr9c15.q)=0
.ic v(xarray.xr10c0.q)=0 v(xarray.xr10c1.q)=0 v(xarray.xr10c2.q)=0 v(xarray.xr10c3.qb)=0 v(xarray.xr10c4.q)=0 v(xarray.xr10c5.qb)=0 v(xarray.xr10c6.q)=0 v(xarray.xr10c7.qb)=0 v(xarray.xr10c8.q)=0 v(xarray.xr10c9.qb)=0 v(xarray.xr10c10.qb)=0 v(xarray.xr10c11.q)=0 v(xarray.xr10c12.q)=0 v(xarray.xr10c13.q)=0 v(xarray.xr10c14.qb)=0 v(xarray.xr10c15.q)=0
.ic v(xarray.xr11c0.q)=0 v(xarray.xr11c1.q)=0 v(xarray.xr11c2.q)=0 v(xarray.xr11c3.qb)=0 v(xarray.xr11c4.q)=0 v(xarray.xr11c5.qb)=0 v(xarray.xr11c6.q)=0 v(xarray.xr11c7.qb)=0 v(xarray.xr11c8.q)=0 v(xarray.xr11c9.qb)=0 v(xarray.xr11c10.qb)=0 v(xarray.xr11c11.q)=0 v(xarray.xr11c12.q)=0 v(xarray.xr11c13.q)=0 v(xarray.xr11c14.qb)=0 v(xarray.xr11c15.q)=0
.ic v(xarray.xr12c0.q)=0 v(xarray.xr12c1.q)=0 v(xarray.xr12c2.q)=0 v(xarray.xr12c3.qb)=0 v(xarray.xr12c4.q)=0 v(xarray.xr12c5.qb)=0 v(xarray.xr12c6.q)=0 v(xarray.xr12c7.qb)=0 v(xarray.xr12c8.q)=0 v(xarray.xr12c9.qb)=0 v(xarray.xr12c10.qb)=0 v(xarray.xr12c11.q)=0 v(xarray.xr12c12.q)=0 v(xarray.xr12c13.q)=0 v(xarray.xr12c14.qb)=0 v(xarray.xr12c15.q)=0
.ic v(xarray.xr13c0.q)=0 v(xarray.xr13c1.q)=0 v(xarray.xr13c2.q)=0 v(xarray.xr13c3.qb)=0 v(xarray.xr13c4.q)=0 v(xarray.xr13c5.qb)=0 v(xarray.xr13c6.q)=0 v(xarray.xr13c7.qb)=0 v(xarray.xr13c8.q)=0 v(xarray.xr13c9.qb)=0 v(xarray.xr13c10.qb)=0 v(xarray.xr13c11.q)=0 v(xarray.xr13c12.q)=0 v(xarray.xr13c13.q)=0 v(xarray.xr13c14.qb)=0 v(xarray.xr13c15.q)=0
.ic v(xarray.xr14c0.q)=0 v(xarray.xr14c1.q)=0 v(xarray.xr14c2.q)=0 v(xarray.xr14c3.qb)=0 v(xarray.xr14c4.q)=0 v(xarray.xr14c5.qb)=0 v(xarray.xr14c6.q)=0 v(xarray.xr14c7.qb)=0 v(xarray.xr14c8.q)=0 v(xarray.xr14c9.qb)=0 v(xarray.xr14c10.qb)=0 v(xarray.xr14c11.q)=0 v(xarray.xr14c12.q)=0 v(xarray.xr14c13.q)=0 v(xarray.xr14c14.qb)=0 v(xarray.xr14c15.q)=0
.ic v(xarray.xr15c0.q)=0 v(xarray.xr15c1.q)=0 v(xarray.xr15c2.q)=0 v(xarray.xr15c3.qb)=0 v(xarray.xr15c4.q)=0 v(xarray.xr15c5.qb)=0 v(xarray.xr15c6.q)=0 v(xarray.xr15c7.qb)=0 v(xarray.xr15c8.q)=0 v(xarray.xr15c9.qb)=0 v(xarray.xr15c10.qb)=0 v(xarray.xr15c11.q)=0 v(xarray.xr15c12.q)=0 v(xarray.xr15c13.q)=0 v(xarray.xr15c14.qb)=0 v(xarray.xr15c15.q)=0

.control
save vdd sae wl5 dout0 dout1 dout2 dout3 xslice0.dl xslice0.dlb xslice1.dl xslice1.dlb xslice2.dl xslice2.dlb xslice3.dl xslice3.dlb xarray.xr5c0.q xarray.xr5c1.q xarray.xr5c2.q xarray.xr5c3.q xarray.xr5c4.q xarray.xr5c5.q xarray.xr5c6.q xarray.xr5c7.q xarray.xr5c8.q xarray.xr5c9.q xarray.xr5c10.q xarray.xr5c11.q xarray.xr5c12.q xarray.xr5c13.q xarray.xr5c14.q xarray.xr5c15.q xarray.xr0c0.q xarray.xr1c0.q xarray.xr2c0.q xarray.xr3c0.q xarray.xr4c0.q xarray.xr6c0.q xarray.xr7c0.q xarray.xr8c0.q xarray.xr9c0.q xarray.xr10c0.q xarray.xr11c0.q xarray.xr12c0.q xarray.xr13c0.q xarray.xr14c0.q xarray.xr15c0.q
tran 0.1n 35n
let half = v(vdd)[0]/2

* differential at each sense enable, positive in the direction of the data
meas tran t_sae1 when v(sae)=$&half rise=1 td=5n
meas tran t_sae2 when v(sae)=$&half rise=1 td=25n
meas tran dl0_1 find v(xslice0.dl) at=$&t_sae1
meas tran dlb0_1 find v(xslice0.dlb) at=$&t_sae1
meas tran dl0_2 find v(xslice0.dl) at=$&t_sae2
meas tran dlb0_2 find v(xslice0.dlb) at=$&t_sae2
meas tran dl1_1 find v(xslice1.dl) at=$&t_sae1
meas tran dlb1_1 find v(xslice1.dlb) at=$&t_sae1
meas tran dl1_2 find v(xslice1.dl) at=$&t_sae2
meas tran dlb1_2 find v(xslice1.dlb) at=$&t_sae2
meas tran dl2_1 find v(xslice2.dl) at=$&t_sae1
meas tran dlb2_1 find v(xslice2.dlb) at=$&t_sae1
meas tran dl2_2 find v(xslice2.dl) at=$&t_sae2
meas tran dlb2_2 find v(xslice2.dlb) at=$&t_sae2
meas tran dl3_1 find v(xslice3.dl) at=$&t_sae1
meas tran dlb3_1 find v(xslice3.dlb) at=$&t_sae1
meas tran dl3_2 find v(xslice3.dl) at=$&t_sae2
meas tran dlb3_2 find v(xslice3.dlb) at=$&t_sae2
let sae_mv = 1e6
let read1_b0 = 1000*(dl0_1 - dlb0_1)
let read0_b0 = 1000*(dlb0_2 - dl0_2)
if read1_b0 lt sae_mv
  let sae_mv = read1_b0
end
if read0_b0 lt sae_mv
  let sae_mv = read0_b0
end
let read1_b1 = 1000*(dl1_1 - dlb1_1)
let read0_b1 = 1000*(dlb1_2 - dl1_2)
if read1_b1 lt sae_mv
  let sae_mv = read1_b1
end
if read0_b1 lt sae_mv
  let sae_mv = read0_b1
end
let read1_b2 = 1000*(dl2_1 - dlb2_1)
let read0_b2 = 1000*(dlb2_2 - dl2_2)
if read1_b2 lt sae_mv
  let sae_mv = read1_b2
end
if read0_b2 lt sae_mv
  let sae_mv = read0_b2
end
let read1_b3 = 1000*(dl3_1 - dlb3_1)
let read0_b3 = 1000*(dlb3_2 - dl3_2)
if read1_b3 lt sae_mv
  let sae_mv = read1_b3
end
if read0_b3 lt sae_mv
  let sae_mv = read0_b3
end

* write time, word line at mid-supply to the written node at mid-supply
let write_ps = 0
meas tran write_b0 trig v(wl5) val=$&half rise=1 td=15n targ v(xarray.xr5c0.q) val=$&half fall=1 td=15n
if 1e12*write_b0 gt write_ps
  let write_ps = 1e12*write_b0
end
meas tran write_b1 trig v(wl5) val=$&half rise=1 td=15n targ v(xarray.xr5c4.q) val=$&half fall=1 td=15n
if 1e12*write_b1 gt write_ps
  let write_ps = 1e12*write_b1
end
meas tran write_b2 trig v(wl5) val=$&half rise=1 td=15n targ v(xarray.xr5c8.q) val=$&half fall=1 td=15n
if 1e12*write_b2 gt write_ps
  let write_ps = 1e12*write_b2
end
meas tran write_b3 trig v(wl5) val=$&half rise=1 td=15n targ v(xarray.xr5c12.q) val=$&half fall=1 td=15n
if 1e12*write_b3 gt write_ps
  let write_ps = 1e12*write_b3
end

* data read, sampled before the next edge
meas tran out1_b0 find v(dout0) at=14.8n
meas tran out0_b0 find v(dout0) at=34.8n
meas tran out1_b1 find v(dout1) at=14.8n
meas tran out0_b1 find v(dout1) at=34.8n
meas tran out1_b2 find v(dout2) at=14.8n
meas tran out0_b2 find v(dout2) at=34.8n
meas tran out1_b3 find v(dout3) at=14.8n
meas tran out0_b3 find v(dout3) at=34.8n
let read_errors = 0
let read_errors = read_errors + (out1_b0 lt half) + (out0_b0 gt half) + (out1_b1 lt half) + (out0_b1 gt half) + (out1_b2 lt half) + (out0_b2 gt half) + (out1_b3 lt half) + (out0_b3 gt half)

* cells that end with the wrong data: word 0 of row 5 must hold 0, the rest keep their own
meas tran q_r5c0 find v(xarray.xr5c0.q) at=34.8n
meas tran q_r5c1 find v(xarray.xr5c1.q) at=34.8n
meas tran q_r5c2 find v(xarray.xr5c2.q) at=34.8n
meas tran q_r5c3 find v(xarray.xr5c3.q) at=34.8n
meas tran q_r5c4 find v(xarray.xr5c4.q) at=34.8n
meas tran q_r5c5 find v(xarray.xr5c5.q) at=34.8n
meas tran q_r5c6 find v(xarray.xr5c6.q) at=34.8n
meas tran q_r5c7 find v(xarray.xr5c7.q) at=34.8n
meas tran q_r5c8 find v(xarray.xr5c8.q) at=34.8n
meas tran q_r5c9 find v(xarray.xr5c9.q) at=34.8n
meas tran q_r5c10 find v(xarray.xr5c10.q) at=34.8n
meas tran q_r5c11 find v(xarray.xr5c11.q) at=34.8n
meas tran q_r5c12 find v(xarray.xr5c12.q) at=34.8n
meas tran q_r5c13 find v(xarray.xr5c13.q) at=34.8n
meas tran q_r5c14 find v(xarray.xr5c14.q) at=34.8n
meas tran q_r5c15 find v(xarray.xr5c15.q) at=34.8n
meas tran q_r0c0 find v(xarray.xr0c0.q) at=34.8n
meas tran q_r1c0 find v(xarray.xr1c0.q) at=34.8n
meas tran q_r2c0 find v(xarray.xr2c0.q) at=34.8n
meas tran q_r3c0 find v(xarray.xr3c0.q) at=34.8n
meas tran q_r4c0 find v(xarray.xr4c0.q) at=34.8n
meas tran q_r6c0 find v(xarray.xr6c0.q) at=34.8n
meas tran q_r7c0 find v(xarray.xr7c0.q) at=34.8n
meas tran q_r8c0 find v(xarray.xr8c0.q) at=34.8n
meas tran q_r9c0 find v(xarray.xr9c0.q) at=34.8n
meas tran q_r10c0 find v(xarray.xr10c0.q) at=34.8n
meas tran q_r11c0 find v(xarray.xr11c0.q) at=34.8n
meas tran q_r12c0 find v(xarray.xr12c0.q) at=34.8n
meas tran q_r13c0 find v(xarray.xr13c0.q) at=34.8n
meas tran q_r14c0 find v(xarray.xr14c0.q) at=34.8n
meas tran q_r15c0 find v(xarray.xr15c0.q) at=34.8n
let wrong_cells = 0
let wrong_cells = wrong_cells + (q_r5c0 gt half) + (q_r5c1 lt half) + (q_r5c2 lt half) + (q_r5c3 gt half) + (q_r5c4 gt half) + (q_r5c5 gt half) + (q_r5c6 lt half) + (q_r5c7 gt half)
let wrong_cells = wrong_cells + (q_r5c8 gt half) + (q_r5c9 gt half) + (q_r5c10 gt half) + (q_r5c11 lt half) + (q_r5c12 gt half) + (q_r5c13 lt half) + (q_r5c14 gt half) + (q_r5c15 lt half)
let wrong_cells = wrong_cells + (q_r0c0 gt half) + (q_r1c0 gt half) + (q_r2c0 gt half) + (q_r3c0 gt half) + (q_r4c0 gt half) + (q_r6c0 gt half) + (q_r7c0 gt half) + (q_r8c0 gt half)
let wrong_cells = wrong_cells + (q_r9c0 gt half) + (q_r10c0 gt half) + (q_r11c0 gt half) + (q_r12c0 gt half) + (q_r13c0 gt half) + (q_r14c0 gt half) + (q_r15c0 gt half)

echo sae_mv = $&sae_mv
echo write_ps = $&write_ps
echo read_errors = $&read_errors
echo wrong_cells = $&wrong_cells
.endc
.end
