noaburst held read of the fourth word on one I/O slice

.include ../spice/timing.sp
.include ../spice/decoder.sp
.include ../spice/slice.sp
.include ../bench/trim_code.sp

vvdd vdd 0 {vdd}

* static trim pins
vtrim0 trim0 0 {vdd*trim0}
vtrim1 trim1 0 {vdd*trim1}
vtrim2 trim2 0 {vdd*trim2}

* clock, first rising edge at 5 ns
vclk clk 0 pulse(0 {vdd} 5.0n 0.1n 0.1n 4.9n 10n)

* controller decisions, each 3.5 ns after the edge before its cycle
* cycles 0 and 1: reset and idle; 2: random read of row 4 word 0; 3 to 5: held reads of words 1 to 3; 6: idle
vpre c_pre 0 pwl(0 0 18.5n 0 18.6n {vdd} 28.5n {vdd} 28.6n 0)
vwl c_wl 0 pwl(0 0 18.5n 0 18.6n {vdd} 28.5n {vdd} 28.6n 0)
vrd c_rd 0 pwl(0 0 18.5n 0 18.6n {vdd} 28.5n {vdd} 28.6n 0)
vhrd c_hrd 0 pwl(0 0 28.5n 0 28.6n {vdd} 58.5n {vdd} 58.6n 0)
vcol0 c_col0 0 pwl(0 0 28.5n 0 28.6n {vdd} 38.5n {vdd} 38.6n 0 48.5n 0 48.6n {vdd} 58.5n {vdd} 58.6n 0)
vcol1 c_col1 0 pwl(0 0 38.5n 0 38.6n {vdd} 58.5n {vdd} 58.6n 0)
vrow2 c_row2 0 pwl(0 0 18.5n 0 18.6n {vdd} 58.5n {vdd} 58.6n 0)

* clock buffer and timing block; no write, no parked word
xclock clk 0 0 vdd vdd clock sky130_fd_sc_hd__clkbuf_2
xtiming clock trim0 trim1 trim2 c_pre c_wl c_rd c_hrd 0 c_col0 c_col1
+ 0 0 c_row2 0 0 0 0 0 0 0 0 0
+ pcb dleqb sel0 sel1 sel2 sel3 sae wde keepb0 keepb1 keepb2 keepb3
+ hold0 hold1 hold2 hold3 ra0 ra1 ra2 ra3 wlen d0 d1 d2 d3 vdd vdd vdd vdd 0 timing

* row decoder
xdecoder ra0 ra1 ra2 ra3 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11
+ wl12 wl13 wl14 wl15 vdd 0 decoder

* slice of output bit 0
xslice bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 pcb keepb0 keepb1 keepb2 keepb3
+ hold0 hold1 hold2 hold3 sel0 sel1 sel2 sel3 dleqb wde d0 sae q vdd 0 slice

* the other three slices, which load the shared control lines with their gates and their
* drawn wires; their bitlines sit on VDD
xload1 vdd vdd vdd vdd vdd vdd vdd vdd pcb keepb0 keepb1 keepb2 keepb3
+ hold0 hold1 hold2 hold3 sel0 sel1 sel2 sel3 dleqb wde d1 sae q1 vdd 0 slice
xload2 vdd vdd vdd vdd vdd vdd vdd vdd pcb keepb0 keepb1 keepb2 keepb3
+ hold0 hold1 hold2 hold3 sel0 sel1 sel2 sel3 dleqb wde d2 sae q2 vdd 0 slice
xload3 vdd vdd vdd vdd vdd vdd vdd vdd pcb keepb0 keepb1 keepb2 keepb3
+ hold0 hold1 hold2 hold3 sel0 sel1 sel2 sel3 dleqb wde d3 sae q3 vdd 0 slice
xdout1 q1 0 0 vdd vdd dout1 sky130_fd_sc_hd__buf_2
xdout2 q2 0 0 vdd vdd dout2 sky130_fd_sc_hd__buf_2
xdout3 q3 0 0 vdd vdd dout3 sky130_fd_sc_hd__buf_2

* control wires across the four slices, 40 um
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

* word-line enable along the decoder, 27.2 um
cwlen wlen 0 4.1f

* output driver
xdout q 0 0 vdd vdd dout sky130_fd_sc_hd__buf_2

* columns 0 to 3, row r in xr{r}c{column}
xr0c0 bl0 blb0 wl0 vdd 0 bitcell
xr0c1 bl1 blb1 wl0 vdd 0 bitcell
xr0c2 bl2 blb2 wl0 vdd 0 bitcell
xr0c3 bl3 blb3 wl0 vdd 0 bitcell
xr1c0 bl0 blb0 wl1 vdd 0 bitcell
xr1c1 bl1 blb1 wl1 vdd 0 bitcell
xr1c2 bl2 blb2 wl1 vdd 0 bitcell
xr1c3 bl3 blb3 wl1 vdd 0 bitcell
xr2c0 bl0 blb0 wl2 vdd 0 bitcell
xr2c1 bl1 blb1 wl2 vdd 0 bitcell
xr2c2 bl2 blb2 wl2 vdd 0 bitcell
xr2c3 bl3 blb3 wl2 vdd 0 bitcell
xr3c0 bl0 blb0 wl3 vdd 0 bitcell
xr3c1 bl1 blb1 wl3 vdd 0 bitcell
xr3c2 bl2 blb2 wl3 vdd 0 bitcell
xr3c3 bl3 blb3 wl3 vdd 0 bitcell
xr4c0 bl0 blb0 wl4 vdd 0 bitcell
xr4c1 bl1 blb1 wl4 vdd 0 bitcell
xr4c2 bl2 blb2 wl4 vdd 0 bitcell
xr4c3 bl3 blb3 wl4 vdd 0 bitcell
xr5c0 bl0 blb0 wl5 vdd 0 bitcell
xr5c1 bl1 blb1 wl5 vdd 0 bitcell
xr5c2 bl2 blb2 wl5 vdd 0 bitcell
xr5c3 bl3 blb3 wl5 vdd 0 bitcell
xr6c0 bl0 blb0 wl6 vdd 0 bitcell
xr6c1 bl1 blb1 wl6 vdd 0 bitcell
xr6c2 bl2 blb2 wl6 vdd 0 bitcell
xr6c3 bl3 blb3 wl6 vdd 0 bitcell
xr7c0 bl0 blb0 wl7 vdd 0 bitcell
xr7c1 bl1 blb1 wl7 vdd 0 bitcell
xr7c2 bl2 blb2 wl7 vdd 0 bitcell
xr7c3 bl3 blb3 wl7 vdd 0 bitcell
xr8c0 bl0 blb0 wl8 vdd 0 bitcell
xr8c1 bl1 blb1 wl8 vdd 0 bitcell
xr8c2 bl2 blb2 wl8 vdd 0 bitcell
xr8c3 bl3 blb3 wl8 vdd 0 bitcell
xr9c0 bl0 blb0 wl9 vdd 0 bitcell
xr9c1 bl1 blb1 wl9 vdd 0 bitcell
xr9c2 bl2 blb2 wl9 vdd 0 bitcell
xr9c3 bl3 blb3 wl9 vdd 0 bitcell
xr10c0 bl0 blb0 wl10 vdd 0 bitcell
xr10c1 bl1 blb1 wl10 vdd 0 bitcell
xr10c2 bl2 blb2 wl10 vdd 0 bitcell
xr10c3 bl3 blb3 wl10 vdd 0 bitcell
xr11c0 bl0 blb0 wl11 vdd 0 bitcell
xr11c1 bl1 blb1 wl11 vdd 0 bitcell
xr11c2 bl2 blb2 wl11 vdd 0 bitcell
xr11c3 bl3 blb3 wl11 vdd 0 bitcell
xr12c0 bl0 blb0 wl12 vdd 0 bitcell
xr12c1 bl1 blb1 wl12 vdd 0 bitcell
xr12c2 bl2 blb2 wl12 vdd 0 bitcell
xr12c3 bl3 blb3 wl12 vdd 0 bitcell
xr13c0 bl0 blb0 wl13 vdd 0 bitcell
xr13c1 bl1 blb1 wl13 vdd 0 bitcell
xr13c2 bl2 blb2 wl13 vdd 0 bitcell
xr13c3 bl3 blb3 wl13 vdd 0 bitcell
xr14c0 bl0 blb0 wl14 vdd 0 bitcell
xr14c1 bl1 blb1 wl14 vdd 0 bitcell
xr14c2 bl2 blb2 wl14 vdd 0 bitcell
xr14c3 bl3 blb3 wl14 vdd 0 bitcell
xr15c0 bl0 blb0 wl15 vdd 0 bitcell
xr15c1 bl1 blb1 wl15 vdd 0 bitcell
xr15c2 bl2 blb2 wl15 vdd 0 bitcell
xr15c3 bl3 blb3 wl15 vdd 0 bitcell

* bitline wire, array part, 27.2 um
cbl0 bl0 0 4.1f
cblb0 blb0 0 4.1f
cbl1 bl1 0 4.1f
cblb1 blb1 0 4.1f
cbl2 bl2 0 4.1f
cblb2 blb2 0 4.1f
cbl3 bl3 0 4.1f
cblb3 blb3 0 4.1f

* word-line wire, 40 um
cwl0 wl0 0 6.0f
cwl1 wl1 0 6.0f
cwl2 wl2 0 6.0f
cwl3 wl3 0 6.0f
cwl4 wl4 0 6.0f
cwl5 wl5 0 6.0f
cwl6 wl6 0 6.0f
cwl7 wl7 0 6.0f
cwl8 wl8 0 6.0f
cwl9 wl9 0 6.0f
cwl10 wl10 0 6.0f
cwl11 wl11 0 6.0f
cwl12 wl12 0 6.0f
cwl13 wl13 0 6.0f
cwl14 wl14 0 6.0f
cwl15 wl15 0 6.0f

* other twelve cells of the open row
* They give word line 4 the gate load of the other slices' columns, which the long access
* devices make most of the line's load. Their bitlines sit on VDD.
xload4c4 vdd vdd wl4 vdd 0 bitcell
xload4c5 vdd vdd wl4 vdd 0 bitcell
xload4c6 vdd vdd wl4 vdd 0 bitcell
xload4c7 vdd vdd wl4 vdd 0 bitcell
xload4c8 vdd vdd wl4 vdd 0 bitcell
xload4c9 vdd vdd wl4 vdd 0 bitcell
xload4c10 vdd vdd wl4 vdd 0 bitcell
xload4c11 vdd vdd wl4 vdd 0 bitcell
xload4c12 vdd vdd wl4 vdd 0 bitcell
xload4c13 vdd vdd wl4 vdd 0 bitcell
xload4c14 vdd vdd wl4 vdd 0 bitcell
xload4c15 vdd vdd wl4 vdd 0 bitcell

* bitlines as the precharge of an earlier access left them; a pair that idled far longer
* than a cycle has its low side leaked down, which is the long-idle benches' case
.ic v(bl0)={vdd} v(blb0)={vdd} v(bl1)={vdd} v(blb1)={vdd} v(bl2)={vdd} v(blb2)={vdd} v(bl3)={vdd} v(blb3)={vdd}

* row 4 holds 0, 1, 1, 0 in words 0 to 3, and every other row the opposite
.ic v(xr0c0.q)={vdd} v(xr0c0.qb)=0 v(xr0c1.q)=0 v(xr0c1.qb)={vdd} v(xr0c2.q)=0 v(xr0c2.qb)={vdd} v(xr0c3.q)={vdd} v(xr0c3.qb)=0
.ic v(xr1c0.q)={vdd} v(xr1c0.qb)=0 v(xr1c1.q)=0 v(xr1c1.qb)={vdd} v(xr1c2.q)=0 v(xr1c2.qb)={vdd} v(xr1c3.q)={vdd} v(xr1c3.qb)=0
.ic v(xr2c0.q)={vdd} v(xr2c0.qb)=0 v(xr2c1.q)=0 v(xr2c1.qb)={vdd} v(xr2c2.q)=0 v(xr2c2.qb)={vdd} v(xr2c3.q)={vdd} v(xr2c3.qb)=0
.ic v(xr3c0.q)={vdd} v(xr3c0.qb)=0 v(xr3c1.q)=0 v(xr3c1.qb)={vdd} v(xr3c2.q)=0 v(xr3c2.qb)={vdd} v(xr3c3.q)={vdd} v(xr3c3.qb)=0
.ic v(xr4c0.q)=0 v(xr4c0.qb)={vdd} v(xr4c1.q)={vdd} v(xr4c1.qb)=0 v(xr4c2.q)={vdd} v(xr4c2.qb)=0 v(xr4c3.q)=0 v(xr4c3.qb)={vdd}
.ic v(xr5c0.q)={vdd} v(xr5c0.qb)=0 v(xr5c1.q)=0 v(xr5c1.qb)={vdd} v(xr5c2.q)=0 v(xr5c2.qb)={vdd} v(xr5c3.q)={vdd} v(xr5c3.qb)=0
.ic v(xr6c0.q)={vdd} v(xr6c0.qb)=0 v(xr6c1.q)=0 v(xr6c1.qb)={vdd} v(xr6c2.q)=0 v(xr6c2.qb)={vdd} v(xr6c3.q)={vdd} v(xr6c3.qb)=0
.ic v(xr7c0.q)={vdd} v(xr7c0.qb)=0 v(xr7c1.q)=0 v(xr7c1.qb)={vdd} v(xr7c2.q)=0 v(xr7c2.qb)={vdd} v(xr7c3.q)={vdd} v(xr7c3.qb)=0
.ic v(xr8c0.q)={vdd} v(xr8c0.qb)=0 v(xr8c1.q)=0 v(xr8c1.qb)={vdd} v(xr8c2.q)=0 v(xr8c2.qb)={vdd} v(xr8c3.q)={vdd} v(xr8c3.qb)=0
.ic v(xr9c0.q)={vdd} v(xr9c0.qb)=0 v(xr9c1.q)=0 v(xr9c1.qb)={vdd} v(xr9c2.q)=0 v(xr9c2.qb)={vdd} v(xr9c3.q)={vdd} v(xr9c3.qb)=0
.ic v(xr10c0.q)={vdd} v(xr10c0.qb)=0 v(xr10c1.q)=0 v(xr10c1.qb)={vdd} v(xr10c2.q)=0 v(xr10c2.qb)={vdd} v(xr10c3.q)={vdd} v(xr10c3.qb)=0
.ic v(xr11c0.q)={vdd} v(xr11c0.qb)=0 v(xr11c1.q)=0 v(xr11c1.qb)={vdd} v(xr11c2.q)=0 v(xr11c2.qb)={vdd} v(xr11c3.q)={vdd} v(xr11c3.qb)=0
.ic v(xr12c0.q)={vdd} v(xr12c0.qb)=0 v(xr12c1.q)=0 v(xr12c1.qb)={vdd} v(xr12c2.q)=0 v(xr12c2.qb)={vdd} v(xr12c3.q)={vdd} v(xr12c3.qb)=0
.ic v(xr13c0.q)={vdd} v(xr13c0.qb)=0 v(xr13c1.q)=0 v(xr13c1.qb)={vdd} v(xr13c2.q)=0 v(xr13c2.qb)={vdd} v(xr13c3.q)={vdd} v(xr13c3.qb)=0
.ic v(xr14c0.q)={vdd} v(xr14c0.qb)=0 v(xr14c1.q)=0 v(xr14c1.qb)={vdd} v(xr14c2.q)=0 v(xr14c2.qb)={vdd} v(xr14c3.q)={vdd} v(xr14c3.qb)=0
.ic v(xr15c0.q)={vdd} v(xr15c0.qb)=0 v(xr15c1.q)=0 v(xr15c1.qb)={vdd} v(xr15c2.q)=0 v(xr15c2.qb)={vdd} v(xr15c3.q)={vdd} v(xr15c3.qb)=0
.ic v(xload4c4.q)=0 v(xload4c4.qb)={vdd} v(xload4c5.q)=0 v(xload4c5.qb)={vdd} v(xload4c6.q)=0 v(xload4c6.qb)={vdd} v(xload4c7.q)=0 v(xload4c7.qb)={vdd} v(xload4c8.q)=0 v(xload4c8.qb)={vdd} v(xload4c9.q)=0 v(xload4c9.qb)={vdd}
.ic v(xload4c10.q)=0 v(xload4c10.qb)={vdd} v(xload4c11.q)=0 v(xload4c11.qb)={vdd} v(xload4c12.q)=0 v(xload4c12.qb)={vdd} v(xload4c13.q)=0 v(xload4c13.qb)={vdd} v(xload4c14.q)=0 v(xload4c14.qb)={vdd} v(xload4c15.q)=0 v(xload4c15.qb)={vdd}

.tran 0.1n 75n
.control
save vdd sae xslice.dl xslice.dlb
run
let supply = v(vdd)[0]
let half = supply/2

* data lines at the SAE rise of the word-3 read, which holds 0
let dline = v(xslice.dl) - v(xslice.dlb)
meas tran sense_word3 when v(sae)=$&half rise=1 from=55n to=65n
meas tran dline_word3 find dline at=$&sense_word3
let dv4_mv = -1000*dline_word3
echo dv4_mv = $&dv4_mv
.endc
.end
