noaburst column mux: writes of both polarities through the mux

vdd vdd 0 {vdd}

* two writes into row 5 of column 0, CLK rising at 1 and 11 ns: 0 first, then 1
vpch pch_src 0 pwl(0 0 1.1n 0 1.2n {vdd} 1.6n {vdd} 1.7n 0 11.1n 0 11.2n {vdd} 11.6n {vdd} 11.7n 0)
vstart start_src 0 pwl(0 0 1.6n 0 1.7n {vdd} 6n {vdd} 6.1n 0 11.6n 0 11.7n {vdd} 16n {vdd} 16.1n 0)
vdata data_src 0 pwl(0 0 7n 0 7.1n {vdd})
vrow5 row5_src 0 {vdd}
vtrim trim_src 0 0

* drivers
xbpch pch_src 0 0 vdd vdd pch sky130_fd_sc_hd__buf_2
xpcb pch 0 0 vdd vdd pcb sky130_fd_sc_hd__inv_8
xbstart start_src 0 0 vdd vdd start sky130_fd_sc_hd__buf_2
xbdata data_src 0 0 vdd vdd data sky130_fd_sc_hd__buf_2
xbrow5 row5_src 0 0 vdd vdd row5 sky130_fd_sc_hd__buf_2
xbtrim trim_src 0 0 vdd vdd trim sky130_fd_sc_hd__buf_2

* word line and write drive from START to WLOFF, as in the timing block
xchain start start trim trim trim saetap wloff vdd 0 delaychain
xwlen wloff start row5 0 0 vdd vdd wlen sky130_fd_sc_hd__and3b_2
xwde wloff start vdd 0 0 vdd vdd wde_int sky130_fd_sc_hd__and3b_2
xwdebuf wde_int 0 0 vdd vdd wde sky130_fd_sc_hd__buf_4
xsel0 wde_int 0 0 vdd vdd sel0 sky130_fd_sc_hd__buf_4
xkeepb wde_int pch 0 0 vdd vdd keepb sky130_fd_sc_hd__or2_2

* word line of row 5, loaded by the rest of its row: 15 cells of 1.5 fF and 40 um of wire
xwld vdd row5 wlen wl5 vdd 0 wldriver
cwl5 wl5 0 28.5f

* column 0: row 5 starts at 1, every other cell 1 as well
xr0 bl blb 0 vdd 0 bitcell
xr1 bl blb 0 vdd 0 bitcell
xr2 bl blb 0 vdd 0 bitcell
xr3 bl blb 0 vdd 0 bitcell
xr4 bl blb 0 vdd 0 bitcell
xr5 bl blb wl5 vdd 0 bitcell
xr6 bl blb 0 vdd 0 bitcell
xr7 bl blb 0 vdd 0 bitcell
xr8 bl blb 0 vdd 0 bitcell
xr9 bl blb 0 vdd 0 bitcell
xr10 bl blb 0 vdd 0 bitcell
xr11 bl blb 0 vdd 0 bitcell
xr12 bl blb 0 vdd 0 bitcell
xr13 bl blb 0 vdd 0 bitcell
xr14 bl blb 0 vdd 0 bitcell
xr15 bl blb 0 vdd 0 bitcell
.ic v(xr5.q)={vdd} v(xr5.qb)=0

* bitline wire: 27.2 um in the array and 15 um in the periphery
cbla bl 0 4.1f
cblba blb 0 4.1f
cblp bl 0 2.3f
cblbp blb 0 2.3f

* periphery
xpre bl blb pcb vdd precharge
xkeep bl blb keepb 0 vdd 0 keeper
xpre1 bl1 blb1 pcb vdd precharge
xpre2 bl2 blb2 pcb vdd precharge
xpre3 bl3 blb3 pcb vdd precharge
cbl1 bl1 0 16f
cblb1 blb1 0 16f
cbl2 bl2 0 16f
cblb2 blb2 0 16f
cbl3 bl3 0 16f
cblb3 blb3 0 16f
xmux bl bl1 bl2 bl3 blb blb1 blb2 blb3 sel0 0 0 0 vdd dl dlb vdd 0 colmux
xwdriver data wde dl dlb vdd 0 wdriver
xsa dl dlb 0 q vdd 0 senseamp

* data lines, 15 um
cdl dl 0 2.3f
cdlb dlb 0 2.3f

.control
save vdd wl5 wde bl blb xr5.q xr5.qb
tran 5p 20n

let half = v(vdd)[0]/2

* write 0: BL pulled down, the cell flips
meas tran t_wde0 when v(wde)=$&half rise=1
meas tran t_wl0 when v(wl5)=$&half rise=1
meas tran t_wloff0 when v(wl5)=$&half fall=1
meas tran t_bl0 when v(bl)=0.1 fall=1
meas tran t_flip0 when v(xr5.q)=v(xr5.qb) cross=1

* write 1: BLB pulled down, the cell flips back
meas tran t_wde1 when v(wde)=$&half rise=2
meas tran t_wl1 when v(wl5)=$&half rise=2
meas tran t_blb1 when v(blb)=0.1 fall=1
meas tran t_flip1 when v(xr5.q)=v(xr5.qb) cross=2

meas tran q_after0 find v(xr5.q) at=10n
meas tran q_after1 find v(xr5.q) at=20n

let write0_bl_low_ns = 1e9*(t_bl0 - t_wde0)
let write0_flip_ns = 1e9*(t_flip0 - t_wl0)
let write1_blb_low_ns = 1e9*(t_blb1 - t_wde1)
let write1_flip_ns = 1e9*(t_flip1 - t_wl1)
let wl_pulse_ns = 1e9*(t_wloff0 - t_wl0)
let write_errors = (q_after0 gt half) + (q_after1 lt half)
print write0_bl_low_ns write0_flip_ns write1_blb_low_ns write1_flip_ns wl_pulse_ns write_errors
.endc
.end
