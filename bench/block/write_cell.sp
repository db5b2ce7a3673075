noaburst bitcell: read disturb, read current, write time and leakage

vdd vdd 0 {vdd}

* column under test, rows 1 to 15 idle
* Cell 0 returns to ground through vcell, so its current is read there.
xr0 bl blb wl0 vdd vss_cell bitcell
vcell vss_cell 0 0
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

* standby and a 2 ns read with the bitlines held at VDD, then a write of 1
vpcb pcb_src 0 pwl(0 0 11n 0 11.1n {vdd})
vkeepb keepb_src 0 pwl(0 {vdd} 13n {vdd} 13.1n 0)
vhold hold_src 0 0
vsel sel_src 0 pwl(0 0 11n 0 11.1n {vdd} 13n {vdd} 13.1n 0)
vwde wde_src 0 pwl(0 0 11n 0 11.1n {vdd} 13n {vdd} 13.1n 0)
vwlen wlen_src 0 pwl(0 0 5n 0 5.1n {vdd} 7n {vdd} 7.1n 0 11n 0 11.1n {vdd} 13n {vdd} 13.1n 0)
vdleqb dleqb_src 0 {vdd}
vsae sae_src 0 0
vd d_src 0 {vdd}
xbpcb pcb_src 0 0 vdd vdd pcb sky130_fd_sc_hd__buf_2
xbkeepb keepb_src 0 0 vdd vdd keepb sky130_fd_sc_hd__buf_2
xbhold hold_src 0 0 vdd vdd hold sky130_fd_sc_hd__buf_2
xbsel sel_src 0 0 vdd vdd sel sky130_fd_sc_hd__buf_2
xbwde wde_src 0 0 vdd vdd wde sky130_fd_sc_hd__buf_2
xbwlen wlen_src 0 0 vdd vdd wlen sky130_fd_sc_hd__buf_2
xbd d_src 0 0 vdd vdd d sky130_fd_sc_hd__buf_2
xbdleqb dleqb_src 0 0 vdd vdd dleqb sky130_fd_sc_hd__buf_2
xbsae sae_src 0 0 vdd vdd sae sky130_fd_sc_hd__buf_2

* every cell holds 0
.ic v(bl)={vdd} v(blb)={vdd} v(dl)={vdd} v(dlb)={vdd} v(xr0.q)=0 v(xr0.qb)={vdd}
.ic v(xr1.q)=0 v(xr1.qb)={vdd} v(xr2.q)=0 v(xr2.qb)={vdd} v(xr3.q)=0 v(xr3.qb)={vdd}
.ic v(xr4.q)=0 v(xr4.qb)={vdd} v(xr5.q)=0 v(xr5.qb)={vdd} v(xr6.q)=0 v(xr6.qb)={vdd}
.ic v(xr7.q)=0 v(xr7.qb)={vdd} v(xr8.q)=0 v(xr8.qb)={vdd} v(xr9.q)=0 v(xr9.qb)={vdd}
.ic v(xr10.q)=0 v(xr10.qb)={vdd} v(xr11.q)=0 v(xr11.qb)={vdd} v(xr12.q)=0 v(xr12.qb)={vdd}
.ic v(xr13.q)=0 v(xr13.qb)={vdd} v(xr14.q)=0 v(xr14.qb)={vdd} v(xr15.q)=0 v(xr15.qb)={vdd}

.control
save v(vdd) v(wl0) v(xr0.q) v(xr0.qb) i(vcell)
tran 2p 18n 0 20p
let half = v(vdd)[0]/2
let qdiff = v(xr0.q) - v(xr0.qb)

* leakage in standby, current and disturb during the read
meas tran cell_idle avg i(vcell) from=3n to=4n
meas tran cell_read avg i(vcell) from=6.5n to=7n
meas tran q_peak max v(xr0.q) from=5n to=8n
meas tran q_read find v(xr0.q) at=9.5n

* write of 1 through the mux
meas tran write_time trig v(wl0) val=$&half rise=2 targ qdiff val=0 rise=1
meas tran q_written find v(xr0.q) at=17.5n

let leakage_na = cell_idle*1e9
let read_current_ua = cell_read*1e6
let read_disturb_mv = q_peak*1e3
let read_flipped = q_read gt half
let write_time_ps = write_time*1e12
let written = q_written gt half
print leakage_na read_current_ua read_disturb_mv read_flipped write_time_ps written
.endc
.end
