noaburst write path: one column written, held and landed

vdd vdd 0 {vdd}

* column under test, rows 1 to 15 idle
xr0 bl blb wl0 vdd 0 bitcell
xr1 bl blb 0 vdd 0 bitcell
xr2 bl blb 0 vdd 0 bitcell
xr3 bl blb 0 vdd 0 bitcell
xr4 bl blb 0 vdd 0 bitcell
xr5 bl blb 0 vdd 0 bitcell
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

* the other 15 cells of row 0, on precharged columns
xw1 vdd vdd wl0 vdd 0 bitcell
xw2 vdd vdd wl0 vdd 0 bitcell
xw3 vdd vdd wl0 vdd 0 bitcell
xw4 vdd vdd wl0 vdd 0 bitcell
xw5 vdd vdd wl0 vdd 0 bitcell
xw6 vdd vdd wl0 vdd 0 bitcell
xw7 vdd vdd wl0 vdd 0 bitcell
xw8 vdd vdd wl0 vdd 0 bitcell
xw9 vdd vdd wl0 vdd 0 bitcell
xw10 vdd vdd wl0 vdd 0 bitcell
xw11 vdd vdd wl0 vdd 0 bitcell
xw12 vdd vdd wl0 vdd 0 bitcell
xw13 vdd vdd wl0 vdd 0 bitcell
xw14 vdd vdd wl0 vdd 0 bitcell
xw15 vdd vdd wl0 vdd 0 bitcell

* bitline wire, 27.2 um in the array and 15 um in the periphery
cbl bl 0 6.4f
cblb blb 0 6.4f

* word line wire, 40 um
cwl0 wl0 0 6.0f

* word-line driver of row 0
xwldriver vdd vdd wlen wl0 vdd 0 wldriver

* column periphery
xprecharge bl blb pcb vdd precharge
xkeeper bl blb keepb hold vdd 0 keeper

* column mux with three idle columns on precharged lines
xmux bl vdd vdd vdd blb vdd vdd vdd sel 0 0 0 dleqb dl dlb vdd 0 colmux

* data lines, 15 um
cdl dl 0 2.3f
cdlb dlb 0 2.3f

xwdriver d wde dl dlb vdd 0 wdriver
xsenseamp dl dlb sae q vdd 0 senseamp

* cycles of 10 ns: write 0, write 1, read and hold 35 ns, park 1, rewrite 0, land
vpcb pcb_src 0 pwl(0 {vdd} 0.2n {vdd} 0.3n 0 0.9n 0 1n {vdd} 10.2n {vdd} 10.3n 0 10.9n 0 11n {vdd}
+ 20.2n {vdd} 20.3n 0 20.9n 0 21n {vdd} 60.2n {vdd} 60.3n 0 60.9n 0 61n {vdd})
vkeepb keepb_src 0 pwl(0 0 0.2n 0 0.3n {vdd} 3n {vdd} 3.1n 0 10.2n 0 10.3n {vdd} 13n {vdd} 13.1n 0
+ 20.2n 0 20.3n {vdd} 20.9n {vdd} 21n 0 60.2n 0 60.3n {vdd} 63n {vdd} 63.1n 0
+ 71n 0 71.1n {vdd} 73n {vdd} 73.1n 0)
vhold hold_src 0 pwl(0 0 75n 0 75.1n {vdd} 85n {vdd} 85.1n 0)
vsel sel_src 0 pwl(0 0 1n 0 1.1n {vdd} 3n {vdd} 3.1n 0 11n 0 11.1n {vdd} 13n {vdd} 13.1n 0
+ 61n 0 61.1n {vdd} 63n {vdd} 63.1n 0 71n 0 71.1n {vdd} 73n {vdd} 73.1n 0)
vwde wde_src 0 pwl(0 0 1n 0 1.1n {vdd} 3n {vdd} 3.1n 0 11n 0 11.1n {vdd} 13n {vdd} 13.1n 0
+ 61n 0 61.1n {vdd} 63n {vdd} 63.1n 0 71n 0 71.1n {vdd} 73n {vdd} 73.1n 0)
vwlen wlen_src 0 pwl(0 0 1n 0 1.1n {vdd} 3n {vdd} 3.1n 0 11n 0 11.1n {vdd} 13n {vdd} 13.1n 0
+ 21n 0 21.1n {vdd} 23n {vdd} 23.1n 0 81n 0 81.1n {vdd} 82.5n {vdd} 82.6n 0)
vdleqb dleqb_src 0 pwl(0 {vdd} 20.2n {vdd} 20.3n 0 20.9n 0 21n {vdd})
vsae sae_src 0 0
vd d_src 0 pwl(0 0 5n 0 5.1n {vdd} 65n {vdd} 65.1n 0)
xbpcb pcb_src 0 0 vdd vdd pcb sky130_fd_sc_hd__buf_2
xbkeepb keepb_src 0 0 vdd vdd keepb sky130_fd_sc_hd__buf_2
xbhold hold_src 0 0 vdd vdd hold sky130_fd_sc_hd__buf_2
xbsel sel_src 0 0 vdd vdd sel sky130_fd_sc_hd__buf_2
xbwde wde_src 0 0 vdd vdd wde sky130_fd_sc_hd__buf_2
xbwlen wlen_src 0 0 vdd vdd wlen sky130_fd_sc_hd__buf_2
xbd d_src 0 0 vdd vdd d sky130_fd_sc_hd__buf_2
xbdleqb dleqb_src 0 0 vdd vdd dleqb sky130_fd_sc_hd__buf_2
xbsae sae_src 0 0 vdd vdd sae sky130_fd_sc_hd__buf_2

* cell 0 holds 1 and the rest of the column 0
.ic v(bl)={vdd} v(blb)={vdd} v(dl)={vdd} v(dlb)={vdd} v(xr0.q)={vdd} v(xr0.qb)=0
.ic v(xr1.q)=0 v(xr1.qb)={vdd} v(xr2.q)=0 v(xr2.qb)={vdd} v(xr3.q)=0 v(xr3.qb)={vdd}
.ic v(xr4.q)=0 v(xr4.qb)={vdd} v(xr5.q)=0 v(xr5.qb)={vdd} v(xr6.q)=0 v(xr6.qb)={vdd}
.ic v(xr7.q)=0 v(xr7.qb)={vdd} v(xr8.q)=0 v(xr8.qb)={vdd} v(xr9.q)=0 v(xr9.qb)={vdd}
.ic v(xr10.q)=0 v(xr10.qb)={vdd} v(xr11.q)=0 v(xr11.qb)={vdd} v(xr12.q)=0 v(xr12.qb)={vdd}
.ic v(xr13.q)=0 v(xr13.qb)={vdd} v(xr14.q)=0 v(xr14.qb)={vdd} v(xr15.q)=0 v(xr15.qb)={vdd}

.control
save v(vdd) v(bl) v(blb) v(wl0) v(wde) v(xr0.q) v(xr0.qb)
tran 2p 90n 0 20p
let half = v(vdd)[0]/2
let high = v(vdd)[0] - 0.1
let qdiff = v(xr0.q) - v(xr0.qb)
let bldiff = v(bl) - v(blb)

* write 0, then write 1
meas tran write0_bl trig v(wde) val=$&half rise=1 targ v(bl) val=0.1 fall=1
meas tran write0_flip trig v(wl0) val=$&half rise=1 targ qdiff val=0 fall=1
meas tran write1_blb trig v(wde) val=$&half rise=2 targ v(blb) val=0.1 fall=1
meas tran write1_flip trig v(wl0) val=$&half rise=2 targ qdiff val=0 rise=1
meas tran q_after0 find v(xr0.q) at=9.5n
meas tran q_after1 find v(xr0.q) at=19.5n

* high line held by the keeper for 35 ns after the read
meas tran bl_min min v(bl) from=24n to=59n
meas tran bl_diff find bldiff at=59n

* rewrite of the parked word with the opposite data
meas tran rewrite_bl trig v(wde) val=$&half rise=4 targ v(bl) val=0.1 td=71n fall=1
meas tran rewrite_blb trig v(wde) val=$&half rise=4 targ v(blb) val=$&high td=71n rise=1

* landing pulse on the parked column
meas tran bl_peak max v(bl) from=81n to=82.8n
meas tran blb_min min v(blb) from=81n to=82.8n
meas tran q_landed find v(xr0.q) at=89n

let write0_bl_ps = write0_bl*1e12
let write0_flip_ps = write0_flip*1e12
let write1_blb_ps = write1_blb*1e12
let write1_flip_ps = write1_flip*1e12
let written = (q_after0 lt half) * (q_after1 gt half)
let hold_droop_mv = (v(vdd)[0] - bl_min)*1e3
let hold_diff_mv = bl_diff*1e3
let rewrite_bl_ps = rewrite_bl*1e12
let rewrite_blb_ps = rewrite_blb*1e12
let low_bl_mv = bl_peak*1e3
let high_bl_min_mv = blb_min*1e3
let landed = q_landed lt half
print write0_bl_ps write0_flip_ps write1_blb_ps write1_flip_ps written
print hold_droop_mv hold_diff_mv rewrite_bl_ps rewrite_blb_ps low_bl_mv high_bl_min_mv landed
.endc
.end
