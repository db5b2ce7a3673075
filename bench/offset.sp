noaburst sense-amplifier offset with its mux and data-line load
.param mc_mm_switch=1

vdd vdd 0 {vdd}

* column 0 held through 5 kohm, one line at VDD and the other lowered by the search
vbl0 bl0_src 0 {vdd}
vblb0 blb0_src 0 {vdd}
vdropbl0 bl0_set bl0_src 0
vdropblb0 blb0_set blb0_src 0
rbl0 bl0_set bl0 5k
rblb0 blb0_set blb0 5k

* unselected columns precharged
rbl1 vdd bl1 5k
rbl2 vdd bl2 5k
rbl3 vdd bl3 5k
rblb1 vdd blb1 5k
rblb2 vdd blb2 5k
rblb3 vdd blb3 5k

* bitlines: 16 cells, precharge, keeper and mux junctions and 42 um of wire, 18.8 fF at tt
cbl0 bl0 0 18.8f
cbl1 bl1 0 18.8f
cbl2 bl2 0 18.8f
cbl3 bl3 0 18.8f
cblb0 blb0 0 18.8f
cblb1 blb1 0 18.8f
cblb2 blb2 0 18.8f
cblb3 blb3 0 18.8f

* equalise until 0.2 ns, select column 0 from 0.3 ns, SAE at 1.1 ns as SEL0 drops
vdleqb dleqb_src 0 pwl(0 0 0.2n 0 0.3n {vdd})
vsel0 sel0_src 0 pwl(0 0 0.3n 0 0.4n {vdd} 1.1n {vdd} 1.2n 0)
vsae sae_src 0 pwl(0 0 1.1n 0 1.2n {vdd})
xbdleqb dleqb_src 0 0 vdd vdd dleqb sky130_fd_sc_hd__buf_2
xbsel0 sel0_src 0 0 vdd vdd sel0 sky130_fd_sc_hd__buf_2
xbsae sae_src 0 0 vdd vdd sae sky130_fd_sc_hd__buf_4

* SAE wire across four slices, 40 um
csae sae 0 6f

xmux bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 sel0 0 0 0 dleqb dl dlb vdd 0 colmux
xwdriver 0 0 dl dlb vdd 0 wdriver
xsa dl dlb sae q vdd 0 senseamp

* data lines, 15 um
cdl dl 0 2.3f
cdlb dlb 0 2.3f

* DOUT buffer and its pin load
xdout q 0 0 vdd vdd dout sky130_fd_sc_hd__buf_4
cdout dout 0 10f

.include offset_search.sp
.end
