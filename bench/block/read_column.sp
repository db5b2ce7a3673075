noaburst read path: random and held reads through two real columns

vdd vdd 0 {vdd}

* reads from CLK at 1, 11, 21 and 31 ns: random 1, random 0, held 1, held 0

* precharge and equalise window, 0.1 to 0.6 ns after CLK
vpcb pcb_src 0 pwl(0 {vdd} 1.1n {vdd} 1.2n 0 1.6n 0 1.7n {vdd}
+ 11.1n {vdd} 11.2n 0 11.6n 0 11.7n {vdd})
vdleqb dleqb_src 0 pwl(0 {vdd} 1.1n {vdd} 1.2n 0 1.6n 0 1.7n {vdd}
+ 11.1n {vdd} 11.2n 0 11.6n 0 11.7n {vdd}
+ 21.1n {vdd} 21.2n 0 21.6n 0 21.7n {vdd}
+ 31.1n {vdd} 31.2n 0 31.6n 0 31.7n {vdd})

* START from the end of the window to the fall of CLK, random reads only
vstart start_src 0 pwl(0 0 1.6n 0 1.7n {vdd} 6n {vdd} 6.1n 0
+ 11.6n 0 11.7n {vdd} 16n {vdd} 16.1n 0)

* latched levels, set while CLK is low: random-read column and row 5
vrd0 rd0_src 0 pwl(0 0 0.2n 0 0.3n {vdd} 7n {vdd} 7.1n 0)
vrd1 rd1_src 0 pwl(0 0 7n 0 7.1n {vdd} 17n {vdd} 17.1n 0)
vrow5 row5_src 0 pwl(0 0 0.2n 0 0.3n {vdd} 17n {vdd} 17.1n 0)

* held reads: select from the end of the window, SAE 0.3 ns later until CLK falls
vheld0 held0_src 0 pwl(0 0 21.6n 0 21.7n {vdd} 21.9n {vdd} 22n 0)
vheld1 held1_src 0 pwl(0 0 31.6n 0 31.7n {vdd} 31.9n {vdd} 32n 0)
vsaeheld saeheld_src 0 pwl(0 0 21.9n 0 22n {vdd} 26n {vdd} 26.1n 0
+ 31.9n 0 32n {vdd} 36n {vdd} 36.1n 0)

* trim code 3
vtrim0 trim0_src 0 {vdd}
vtrim1 trim1_src 0 {vdd}
vtrim2 trim2_src 0 0

* drivers
xbpcb pcb_src 0 0 vdd vdd pcb sky130_fd_sc_hd__buf_4
xbkeepb pcb_src 0 0 vdd vdd keepb sky130_fd_sc_hd__inv_2
xbdleqb dleqb_src 0 0 vdd vdd dleqb sky130_fd_sc_hd__buf_4
xbstart start_src 0 0 vdd vdd start sky130_fd_sc_hd__buf_2
xbrd0 rd0_src 0 0 vdd vdd rd0 sky130_fd_sc_hd__buf_2
xbrd1 rd1_src 0 0 vdd vdd rd1 sky130_fd_sc_hd__buf_2
xbrow5 row5_src 0 0 vdd vdd row5 sky130_fd_sc_hd__buf_2
xbheld0 held0_src 0 0 vdd vdd held0 sky130_fd_sc_hd__buf_2
xbheld1 held1_src 0 0 vdd vdd held1 sky130_fd_sc_hd__buf_2
xbsaeheld saeheld_src 0 0 vdd vdd saeheld sky130_fd_sc_hd__buf_2
xbtrim0 trim0_src 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_2
xbtrim1 trim1_src 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_2
xbtrim2 trim2_src 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_2

* delay chain and the gates that the timing block puts around it
xchain start start trim0 trim1 trim2 saetap wloff vdd 0 delaychain
xwlen wloff start row5 0 0 vdd vdd wlen sky130_fd_sc_hd__and3b_2
xrdany rd0 rd1 0 0 vdd vdd rdany sky130_fd_sc_hd__or2_1
xselrd0 saetap start rd0 0 0 vdd vdd selrd0 sky130_fd_sc_hd__and3b_1
xselrd1 saetap start rd1 0 0 vdd vdd selrd1 sky130_fd_sc_hd__and3b_1
xsel0 selrd0 held0 0 0 vdd vdd sel0 sky130_fd_sc_hd__or2_4
xsel1 selrd1 held1 0 0 vdd vdd sel1 sky130_fd_sc_hd__or2_4
xsaeor saetap rdany saeheld 0 0 vdd vdd sae_int sky130_fd_sc_hd__a21o_1
xsaebuf sae_int 0 0 vdd vdd sae sky130_fd_sc_hd__buf_4

* word line of row 5; every other row stays at ground
xwld vdd row5 wlen wl5 vdd 0 wldriver
* rest of the row: 14 cells of two 0.5/0.15 access gates, 1.5 fF each, and 40 um of wire
cwl5 wl5 0 27f

* column 0: row 5 holds 1, every other cell 0
xr0c0 bl0 blb0 0 vdd 0 bitcell
xr1c0 bl0 blb0 0 vdd 0 bitcell
xr2c0 bl0 blb0 0 vdd 0 bitcell
xr3c0 bl0 blb0 0 vdd 0 bitcell
xr4c0 bl0 blb0 0 vdd 0 bitcell
xr5c0 bl0 blb0 wl5 vdd 0 bitcell
xr6c0 bl0 blb0 0 vdd 0 bitcell
xr7c0 bl0 blb0 0 vdd 0 bitcell
xr8c0 bl0 blb0 0 vdd 0 bitcell
xr9c0 bl0 blb0 0 vdd 0 bitcell
xr10c0 bl0 blb0 0 vdd 0 bitcell
xr11c0 bl0 blb0 0 vdd 0 bitcell
xr12c0 bl0 blb0 0 vdd 0 bitcell
xr13c0 bl0 blb0 0 vdd 0 bitcell
xr14c0 bl0 blb0 0 vdd 0 bitcell
xr15c0 bl0 blb0 0 vdd 0 bitcell

* column 1: row 5 holds 0, every other cell 1
xr0c1 bl1 blb1 0 vdd 0 bitcell
xr1c1 bl1 blb1 0 vdd 0 bitcell
xr2c1 bl1 blb1 0 vdd 0 bitcell
xr3c1 bl1 blb1 0 vdd 0 bitcell
xr4c1 bl1 blb1 0 vdd 0 bitcell
xr5c1 bl1 blb1 wl5 vdd 0 bitcell
xr6c1 bl1 blb1 0 vdd 0 bitcell
xr7c1 bl1 blb1 0 vdd 0 bitcell
xr8c1 bl1 blb1 0 vdd 0 bitcell
xr9c1 bl1 blb1 0 vdd 0 bitcell
xr10c1 bl1 blb1 0 vdd 0 bitcell
xr11c1 bl1 blb1 0 vdd 0 bitcell
xr12c1 bl1 blb1 0 vdd 0 bitcell
xr13c1 bl1 blb1 0 vdd 0 bitcell
xr14c1 bl1 blb1 0 vdd 0 bitcell
xr15c1 bl1 blb1 0 vdd 0 bitcell

.ic v(xr5c0.q)={vdd} v(xr5c0.qb)=0 v(xr5c1.q)=0 v(xr5c1.qb)={vdd}
.ic v(xr0c0.q)=0 v(xr0c0.qb)={vdd} v(xr1c0.q)=0 v(xr1c0.qb)={vdd} v(xr2c0.q)=0 v(xr2c0.qb)={vdd}
.ic v(xr3c0.q)=0 v(xr3c0.qb)={vdd} v(xr4c0.q)=0 v(xr4c0.qb)={vdd} v(xr6c0.q)=0 v(xr6c0.qb)={vdd}
.ic v(xr7c0.q)=0 v(xr7c0.qb)={vdd} v(xr8c0.q)=0 v(xr8c0.qb)={vdd} v(xr9c0.q)=0 v(xr9c0.qb)={vdd}
.ic v(xr10c0.q)=0 v(xr10c0.qb)={vdd} v(xr11c0.q)=0 v(xr11c0.qb)={vdd} v(xr12c0.q)=0 v(xr12c0.qb)={vdd}
.ic v(xr13c0.q)=0 v(xr13c0.qb)={vdd} v(xr14c0.q)=0 v(xr14c0.qb)={vdd} v(xr15c0.q)=0 v(xr15c0.qb)={vdd}
.ic v(xr0c1.q)={vdd} v(xr0c1.qb)=0 v(xr1c1.q)={vdd} v(xr1c1.qb)=0 v(xr2c1.q)={vdd} v(xr2c1.qb)=0
.ic v(xr3c1.q)={vdd} v(xr3c1.qb)=0 v(xr4c1.q)={vdd} v(xr4c1.qb)=0 v(xr6c1.q)={vdd} v(xr6c1.qb)=0
.ic v(xr7c1.q)={vdd} v(xr7c1.qb)=0 v(xr8c1.q)={vdd} v(xr8c1.qb)=0 v(xr9c1.q)={vdd} v(xr9c1.qb)=0
.ic v(xr10c1.q)={vdd} v(xr10c1.qb)=0 v(xr11c1.q)={vdd} v(xr11c1.qb)=0 v(xr12c1.q)={vdd} v(xr12c1.qb)=0
.ic v(xr13c1.q)={vdd} v(xr13c1.qb)=0 v(xr14c1.q)={vdd} v(xr14c1.qb)=0 v(xr15c1.q)={vdd} v(xr15c1.qb)=0

* bitline wire: 27.2 um in the array and 15 um in the periphery
cbla0 bl0 0 4.1f
cblba0 blb0 0 4.1f
cbla1 bl1 0 4.1f
cblba1 blb1 0 4.1f
cblp0 bl0 0 2.3f
cblbp0 blb0 0 2.3f
cblp1 bl1 0 2.3f
cblbp1 blb1 0 2.3f

* columns 2 and 3 stand in as precharged lines: cells, keeper and mux share of 18.8 fF
xpre2 bl2 blb2 pcb vdd precharge
xpre3 bl3 blb3 pcb vdd precharge
cbl2 bl2 0 16f
cblb2 blb2 0 16f
cbl3 bl3 0 16f
cblb3 blb3 0 16f

* periphery of the slice: the keeper is off during precharge only
xpre0 bl0 blb0 pcb vdd precharge
xpre1 bl1 blb1 pcb vdd precharge
xkeep0 bl0 blb0 keepb 0 vdd 0 keeper
xkeep1 bl1 blb1 keepb 0 vdd 0 keeper
xmux bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 sel0 sel1 0 0 dleqb dl dlb vdd 0 colmux
xwdriver 0 0 dl dlb vdd 0 wdriver
xsa dl dlb sae q vdd 0 senseamp
.ic v(q)=0 v(xsa.qb)={vdd}

* data lines, 15 um; SAE across four slices, 40 um
cdl dl 0 2.3f
cdlb dlb 0 2.3f
csae sae 0 6f

* DOUT buffer and its pin
xdout q 0 0 vdd vdd dout sky130_fd_sc_hd__buf_4
cdout dout 0 10f

.control
save vdd sae q dl dlb bl0 blb0 bl1 blb1 wl5
tran 5p 41n

let half = v(vdd)[0]/2

* sense enable of each read
meas tran t_sae1 when v(sae)=$&half rise=1
meas tran t_sae2 when v(sae)=$&half rise=2
meas tran t_sae3 when v(sae)=$&half rise=3
meas tran t_sae4 when v(sae)=$&half rise=4

* differentials at sense enable: bitlines and data lines
meas tran bl1_at find v(bl0) when v(sae)=$&half rise=1
meas tran blb1_at find v(blb0) when v(sae)=$&half rise=1
meas tran bl2_at find v(bl1) when v(sae)=$&half rise=2
meas tran blb2_at find v(blb1) when v(sae)=$&half rise=2
meas tran bl3_at find v(bl0) when v(sae)=$&half rise=3
meas tran blb3_at find v(blb0) when v(sae)=$&half rise=3
meas tran bl4_at find v(bl1) when v(sae)=$&half rise=4
meas tran blb4_at find v(blb1) when v(sae)=$&half rise=4
meas tran dl1_at find v(dl) when v(sae)=$&half rise=1
meas tran dlb1_at find v(dlb) when v(sae)=$&half rise=1
meas tran dl2_at find v(dl) when v(sae)=$&half rise=2
meas tran dlb2_at find v(dlb) when v(sae)=$&half rise=2
meas tran dl3_at find v(dl) when v(sae)=$&half rise=3
meas tran dlb3_at find v(dlb) when v(sae)=$&half rise=3
meas tran dl4_at find v(dl) when v(sae)=$&half rise=4
meas tran dlb4_at find v(dlb) when v(sae)=$&half rise=4

* the unselected column of the row when the word line closes in the first read
meas tran t_wloff1 when v(wl5)=$&half fall=1
meas tran other_bl find v(bl1) at=$&t_wloff1
meas tran other_blb find v(blb1) at=$&t_wloff1
meas tran wl_on1 when v(wl5)=$&half rise=1

* SAE to Q; Q toggles on every read
meas tran tq1 trig v(sae) val=$&half rise=1 targ v(q) val=$&half rise=1
meas tran tq2 trig v(sae) val=$&half rise=2 targ v(q) val=$&half fall=1
meas tran tq3 trig v(sae) val=$&half rise=3 targ v(q) val=$&half rise=2
meas tran tq4 trig v(sae) val=$&half rise=4 targ v(q) val=$&half fall=2

* data read, sampled before the next cycle
meas tran q1 find v(q) at=10n
meas tran q2 find v(q) at=20n
meas tran q3 find v(q) at=30n
meas tran q4 find v(q) at=40n

* held low bitline before SEL, at SAE (data-line charge sharing) and 0.5 ns later (kickback)
let after3 = t_sae3 + 0.5e-9
let after4 = t_sae4 + 0.5e-9
meas tran held3_before find v(blb0) at=21.6n
meas tran held3_at find v(blb0) at=$&t_sae3
meas tran held3_after find v(blb0) at=$&after3
meas tran held4_before find v(bl1) at=31.6n
meas tran held4_at find v(bl1) at=$&t_sae4
meas tran held4_after find v(bl1) at=$&after4
meas tran high3_at find v(bl0) at=$&t_sae3
meas tran high3_min min v(bl0) from=$&t_sae3 to=$&after3
meas tran high4_at find v(blb1) at=$&t_sae4
meas tran high4_min min v(blb1) from=$&t_sae4 to=$&after4

let random1_dv_bl_mv = 1000*(bl1_at - blb1_at)
let random1_dv_dl_mv = 1000*(dl1_at - dlb1_at)
let random1_sae_to_q_ns = 1e9*tq1
let random2_dv_bl_mv = 1000*(bl2_at - blb2_at)
let random2_dv_dl_mv = 1000*(dl2_at - dlb2_at)
let random2_sae_to_q_ns = 1e9*tq2
let held1_dv_bl_mv = 1000*(bl3_at - blb3_at)
let held1_dv_dl_mv = 1000*(dl3_at - dlb3_at)
let held1_sae_to_q_ns = 1e9*tq3
let held0_dv_bl_mv = 1000*(bl4_at - blb4_at)
let held0_dv_dl_mv = 1000*(dl4_at - dlb4_at)
let held0_sae_to_q_ns = 1e9*tq4
let held1_share_mv = 1000*(held3_at - held3_before)
let held1_kick_mv = 1000*(held3_after - held3_at)
let held0_share_mv = 1000*(held4_at - held4_before)
let held0_kick_mv = 1000*(held4_after - held4_at)
let held1_high_dip_mv = 1000*(high3_at - high3_min)
let held0_high_dip_mv = 1000*(high4_at - high4_min)
let wl_pulse_ns = 1e9*(t_wloff1 - wl_on1)
let other_column_at_wloff_mv = 1000*(other_blb - other_bl)
let read_errors = (q1 lt half) + (q2 gt half) + (q3 lt half) + (q4 gt half)
print random1_dv_bl_mv random1_dv_dl_mv random1_sae_to_q_ns
print random2_dv_bl_mv random2_dv_dl_mv random2_sae_to_q_ns
print held1_dv_bl_mv held1_dv_dl_mv held1_sae_to_q_ns held1_share_mv held1_kick_mv
print held0_dv_bl_mv held0_dv_dl_mv held0_sae_to_q_ns held0_share_mv held0_kick_mv
print held1_high_dip_mv held0_high_dip_mv
print wl_pulse_ns other_column_at_wloff_mv
print read_errors
.endc
.end
