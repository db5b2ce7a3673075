noaburst bitline precharge: restore a fully discharged line

vdd vdd 0 {vdd}

* PCB as the timing block makes it: an inv_8 that drives 16 precharge cells and 40 um of wire
vpch pch_src 0 pwl(0 0 0.5n 0 0.6n {vdd})
xbpch pch_src 0 0 vdd vdd pch sky130_fd_sc_hd__buf_2
xpcb pch 0 0 vdd vdd pcb sky130_fd_sc_hd__inv_8
cpcb pcb 0 6f

* keeper off while PCB is low
xbkeepb pch 0 0 vdd vdd keepb sky130_fd_sc_hd__buf_2

* the column under test: BL discharged to 0 V, BLB at VDD, word lines off
xpre bl blb pcb vdd precharge
xkeep bl blb keepb 0 vdd 0 keeper
xr0 bl blb 0 vdd 0 bitcell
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
xmux bl bl1 bl2 bl3 blb blb1 blb2 blb3 0 0 0 0 vdd dl dlb vdd 0 colmux
.ic v(bl)=0 v(blb)={vdd}

* bitline wire: 27.2 um in the array and 15 um in the periphery
cbla bl 0 4.1f
cblba blb 0 4.1f
cblp bl 0 2.3f
cblbp blb 0 2.3f

* the mux's other columns and data lines, idle at VDD
xpre1 bl1 blb1 pcb vdd precharge
xpre2 bl2 blb2 pcb vdd precharge
xpre3 bl3 blb3 pcb vdd precharge
cbl1 bl1 0 16f
cblb1 blb1 0 16f
cbl2 bl2 0 16f
cblb2 blb2 0 16f
cbl3 bl3 0 16f
cblb3 blb3 0 16f
cdl dl 0 2.3f
cdlb dlb 0 2.3f
.ic v(bl1)={vdd} v(blb1)={vdd} v(bl2)={vdd} v(blb2)={vdd} v(bl3)={vdd} v(blb3)={vdd}
.ic v(dl)={vdd} v(dlb)={vdd}

* the other twelve precharge cells on PCB
xpre4 pl4 plb4 pcb vdd precharge
xpre5 pl5 plb5 pcb vdd precharge
xpre6 pl6 plb6 pcb vdd precharge
xpre7 pl7 plb7 pcb vdd precharge
xpre8 pl8 plb8 pcb vdd precharge
xpre9 pl9 plb9 pcb vdd precharge
xpre10 pl10 plb10 pcb vdd precharge
xpre11 pl11 plb11 pcb vdd precharge
xpre12 pl12 plb12 pcb vdd precharge
xpre13 pl13 plb13 pcb vdd precharge
xpre14 pl14 plb14 pcb vdd precharge
xpre15 pl15 plb15 pcb vdd precharge
cpl4 pl4 0 16f
cplb4 plb4 0 16f
cpl5 pl5 0 16f
cplb5 plb5 0 16f
cpl6 pl6 0 16f
cplb6 plb6 0 16f
cpl7 pl7 0 16f
cplb7 plb7 0 16f
cpl8 pl8 0 16f
cplb8 plb8 0 16f
cpl9 pl9 0 16f
cplb9 plb9 0 16f
cpl10 pl10 0 16f
cplb10 plb10 0 16f
cpl11 pl11 0 16f
cplb11 plb11 0 16f
cpl12 pl12 0 16f
cplb12 plb12 0 16f
cpl13 pl13 0 16f
cplb13 plb13 0 16f
cpl14 pl14 0 16f
cplb14 plb14 0 16f
cpl15 pl15 0 16f
cplb15 plb15 0 16f

.control
save vdd pcb bl blb
tran 2p 3n

let half = v(vdd)[0]/2
let near = v(vdd)[0] - 0.01

* the last time each line crosses 10 mV below VDD, from PCB falling
meas tran t_pcb when v(pcb)=$&half fall=1
meas tran t_bl when v(bl)=$&near rise=last
meas tran t_blb when v(blb)=$&near rise=last
meas tran blb_dip min v(blb) from=0.5n to=3n
meas tran bl_end find v(bl) at=3n
meas tran blb_end find v(blb) at=3n

let restore_bl_ns = 1e9*(t_bl - t_pcb)
let restore_blb_ns = 1e9*(t_blb - t_pcb)
let restore_ns = restore_bl_ns*(restore_bl_ns ge restore_blb_ns) + restore_blb_ns*(restore_blb_ns gt restore_bl_ns)
let pair_error_mv = 1000*abs(bl_end - blb_end)
let blb_dip_mv = 1000*(v(vdd)[0] - blb_dip)
print restore_bl_ns restore_blb_ns restore_ns pair_error_mv blb_dip_mv
.endc
.end
