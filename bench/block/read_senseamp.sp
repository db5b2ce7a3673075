noaburst sense amplifier: SAE to Q for a 100 mV input, both polarities

vdd vdd 0 {vdd}

* column 0 held through 5 kohm: BLB 100 mV low for the first decision, BL for the second
vbl0 bl0_src 0 pwl(0 {vdd} 3.5n {vdd} 3.6n {vdd-0.1})
vblb0 blb0_src 0 pwl(0 {vdd-0.1} 3.5n {vdd-0.1} 3.6n {vdd})
rbl0 bl0_src bl0 5k
rblb0 blb0_src blb0 5k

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

* two cycles of 5 ns: equalise, select column 0, then SAE as SEL0 drops
vdleqb dleqb_src 0 pwl(0 0 0.2n 0 0.3n {vdd} 5.2n {vdd} 5.3n 0 5.4n 0 5.5n {vdd})
vsel0 sel0_src 0 pwl(0 0 0.3n 0 0.4n {vdd} 2n {vdd} 2.1n 0 5.5n 0 5.6n {vdd} 7.1n {vdd} 7.2n 0)
vsae sae_src 0 pwl(0 0 2n 0 2.1n {vdd} 4n {vdd} 4.1n 0 7.1n 0 7.2n {vdd})
xbdleqb dleqb_src 0 0 vdd vdd dleqb sky130_fd_sc_hd__buf_2
xbsel0 sel0_src 0 0 vdd vdd sel0 sky130_fd_sc_hd__buf_2
xbsae sae_src 0 0 vdd vdd sae sky130_fd_sc_hd__buf_4

* SAE wire across four slices, 40 um
csae sae 0 6f

xmux bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 sel0 0 0 0 dleqb dl dlb vdd 0 colmux
xwdriver 0 0 dl dlb vdd 0 wdriver
xsa dl dlb sae q vdd 0 senseamp
.ic v(q)=0 v(xsa.qb)={vdd}

* data lines, 15 um
cdl dl 0 2.3f
cdlb dlb 0 2.3f

* DOUT buffer and its pin load
xdout q 0 0 vdd vdd dout sky130_fd_sc_hd__buf_4
cdout dout 0 10f

.control
save vdd sae q dl dlb
tran 2p 9n

let half = v(vdd)[0]/2
meas tran dl_rise find v(dl) when v(sae)=$&half rise=1
meas tran dlb_rise find v(dlb) when v(sae)=$&half rise=1
meas tran dl_fall find v(dl) when v(sae)=$&half rise=2
meas tran dlb_fall find v(dlb) when v(sae)=$&half rise=2
meas tran t_rise trig v(sae) val=$&half rise=1 targ v(q) val=$&half rise=1
meas tran t_fall trig v(sae) val=$&half rise=2 targ v(q) val=$&half fall=1

let input_rise_mv = 1000*(dl_rise - dlb_rise)
let input_fall_mv = 1000*(dl_fall - dlb_fall)
let sae_to_q_rise_ns = 1e9*t_rise
let sae_to_q_fall_ns = 1e9*t_fall
print input_rise_mv input_fall_mv sae_to_q_rise_ns sae_to_q_fall_ns
.endc
.end
