noaburst controller and timing block: cosimulated access sequence

.include ../../spice/control.sp
.include ../../spice/timing.sp
.include ../../spice/decoder.sp
.include ../../build/cells/precharge.spice

vdd vdd 0 {vdd}

* clock, 100 MHz, first rising edge at 5 ns
vclk clk_src 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
xbclk clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2

* host inputs, changed 2 ns after each rising edge
* 1 random read r5 c1, 2 held read r5 c2, 3 first park r9 c0, 4 park r9 c1, 5 park r9 c2,
* 6 commit r9 c3 with LAST, 7 idle, 8 first park r3 c2, 9 read r12 c1 (stalls), 10 the same read,
* 11 first park r6 c1, 12 idle, 13 read r12 c1 again (a DOUT hit)
vrst rst_src 0 pwl(0 0 2n 0 2.1n {vdd})
vburst burst_src 0 {vdd}
ven en_src 0 pwl(0 0 7n 0 7.1n {vdd} 67n {vdd} 67.1n 0 77n 0 77.1n {vdd} 117n {vdd} 117.1n 0 127n 0 127.1n {vdd})
vwe we_src 0 pwl(0 0 27n 0 27.1n {vdd} 67n {vdd} 67.1n 0 77n 0 77.1n {vdd} 87n {vdd} 87.1n 0
+ 107n 0 107.1n {vdd} 117n {vdd} 117.1n 0)
vlast last_src 0 pwl(0 0 57n 0 57.1n {vdd} 67n {vdd} 67.1n 0)
va0 a0_src 0 pwl(0 0 7n 0 7.1n {vdd} 17n {vdd} 17.1n 0 37n 0 37.1n {vdd} 47n {vdd} 47.1n 0
+ 57n 0 57.1n {vdd} 77n {vdd} 77.1n 0 87n 0 87.1n {vdd})
va1 a1_src 0 pwl(0 0 17n 0 17.1n {vdd} 27n {vdd} 27.1n 0 47n 0 47.1n {vdd} 87n {vdd} 87.1n 0)
va2 a2_src 0 pwl(0 0 7n 0 7.1n {vdd} 87n {vdd} 87.1n 0)
va3 a3_src 0 pwl(0 0 77n 0 77.1n {vdd} 87n {vdd} 87.1n 0 107n 0 107.1n {vdd} 127n {vdd} 127.1n 0)
va4 a4_src 0 pwl(0 0 7n 0 7.1n {vdd} 27n {vdd} 27.1n 0 87n 0 87.1n {vdd})
va5 a5_src 0 pwl(0 0 27n 0 27.1n {vdd} 77n {vdd} 77.1n 0 87n 0 87.1n {vdd} 107n {vdd} 107.1n 0 127n 0 127.1n {vdd})
vdin0 din0_src 0 pwl(0 0 27n 0 27.1n {vdd} 37n {vdd} 37.1n 0 47n 0 47.1n {vdd} 57n {vdd} 57.1n 0
+ 77n 0 77.1n {vdd} 107n {vdd} 107.1n 0)
vdin1 din1_src 0 pwl(0 0 37n 0 37.1n {vdd} 57n {vdd} 57.1n 0 77n 0 77.1n {vdd} 107n {vdd} 107.1n 0)
vdin2 din2_src 0 pwl(0 0 27n 0 27.1n {vdd} 37n {vdd} 37.1n 0 57n 0 57.1n {vdd} 107n {vdd} 107.1n 0)
vdin3 din3_src 0 pwl(0 0 37n 0 37.1n {vdd} 47n {vdd} 47.1n 0 57n 0 57.1n {vdd} 107n {vdd} 107.1n 0)
vtrimlow trim_low_src 0 0
vtrimhigh trim_high_src 0 {vdd}
xbrst rst_src 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_2
xbburst burst_src 0 0 vdd vdd burst_en sky130_fd_sc_hd__buf_2
xben en_src 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
xbwe we_src 0 0 vdd vdd we sky130_fd_sc_hd__buf_2
xblast last_src 0 0 vdd vdd last sky130_fd_sc_hd__buf_2
xba0 a0_src 0 0 vdd vdd a0 sky130_fd_sc_hd__buf_2
xba1 a1_src 0 0 vdd vdd a1 sky130_fd_sc_hd__buf_2
xba2 a2_src 0 0 vdd vdd a2 sky130_fd_sc_hd__buf_2
xba3 a3_src 0 0 vdd vdd a3 sky130_fd_sc_hd__buf_2
xba4 a4_src 0 0 vdd vdd a4 sky130_fd_sc_hd__buf_2
xba5 a5_src 0 0 vdd vdd a5 sky130_fd_sc_hd__buf_2
xbdin0 din0_src 0 0 vdd vdd din0 sky130_fd_sc_hd__buf_2
xbdin1 din1_src 0 0 vdd vdd din1 sky130_fd_sc_hd__buf_2
xbdin2 din2_src 0 0 vdd vdd din2 sky130_fd_sc_hd__buf_2
xbdin3 din3_src 0 0 vdd vdd din3 sky130_fd_sc_hd__buf_2
xbtrimlow trim_low_src 0 0 vdd vdd trim_low sky130_fd_sc_hd__buf_2
xbtrimhigh trim_high_src 0 0 vdd vdd trim_high sky130_fd_sc_hd__buf_2

* controller and timing block
xcontrol clk rst_n en we last burst_en a0 a1 a2 a3 a4 a5 ready c_pre c_wl c_rd c_hrd c_wr
+ c_col0 c_col1 c_row0 c_row1 c_row2 c_row3 c_hold0 c_hold1 c_hold2 c_hold3 vdd control
* trim code 3, near the middle of the range
xtiming clk trim_high trim_high trim_low c_pre c_wl c_rd c_hrd c_wr c_col0 c_col1 c_row0 c_row1 c_row2 c_row3
+ c_hold0 c_hold1 c_hold2 c_hold3 din0 din1 din2 din3 pcb dleqb sel0 sel1 sel2 sel3 sae wde
+ keepb0 keepb1 keepb2 keepb3 hold0 hold1 hold2 hold3 ra0 ra1 ra2 ra3 wlen d0 d1 d2 d3 vdd vdd vdd vdd 0 timing

* READY into the host's register
xhost clk ready 0 0 vdd vdd ready_q sky130_fd_sc_hd__dfxtp_1

* decoder, with the WLEN wire along it (16 x 1.7 um = 27.2 um)
xdecoder ra0 ra1 ra2 ra3 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vdd 0 decoder
cwlen wlen 0 4.1f

* Word lines and bitlines carry the cells as capacitors, to keep the run short.
* The decoder bench drives the real array.
* word lines: 16 cells x 2 access gates of 0.5/0.15 um (27 fF) and 40 um of wire (6 fF)
cwl0 wl0 0 33f
cwl1 wl1 0 33f
cwl2 wl2 0 33f
cwl3 wl3 0 33f
cwl4 wl4 0 33f
cwl5 wl5 0 33f
cwl6 wl6 0 33f
cwl7 wl7 0 33f
cwl8 wl8 0 33f
cwl9 wl9 0 33f
cwl10 wl10 0 33f
cwl11 wl11 0 33f
cwl12 wl12 0 33f
cwl13 wl13 0 33f
cwl14 wl14 0 33f
cwl15 wl15 0 33f

* precharge of the 16 columns
xpc0 bl0 blb0 pcb vdd precharge
xpc1 bl1 blb1 pcb vdd precharge
xpc2 bl2 blb2 pcb vdd precharge
xpc3 bl3 blb3 pcb vdd precharge
xpc4 bl4 blb4 pcb vdd precharge
xpc5 bl5 blb5 pcb vdd precharge
xpc6 bl6 blb6 pcb vdd precharge
xpc7 bl7 blb7 pcb vdd precharge
xpc8 bl8 blb8 pcb vdd precharge
xpc9 bl9 blb9 pcb vdd precharge
xpc10 bl10 blb10 pcb vdd precharge
xpc11 bl11 blb11 pcb vdd precharge
xpc12 bl12 blb12 pcb vdd precharge
xpc13 bl13 blb13 pcb vdd precharge
xpc14 bl14 blb14 pcb vdd precharge
xpc15 bl15 blb15 pcb vdd precharge
* PCB wire across the four slices, 40 um
cpcb pcb 0 6f

* bitlines: 27.2 um in the array (4.1 fF), 16 cell junctions (3.6 fF) and 15 um in the periphery (2.3 fF)
cbl0 bl0 0 10f
cbl1 bl1 0 10f
cbl2 bl2 0 10f
cbl3 bl3 0 10f
cbl4 bl4 0 10f
cbl5 bl5 0 10f
cbl6 bl6 0 10f
cbl7 bl7 0 10f
cbl8 bl8 0 10f
cbl9 bl9 0 10f
cbl10 bl10 0 10f
cbl11 bl11 0 10f
cbl12 bl12 0 10f
cbl13 bl13 0 10f
cbl14 bl14 0 10f
cbl15 bl15 0 10f
cblb0 blb0 0 10f
cblb1 blb1 0 10f
cblb2 blb2 0 10f
cblb3 blb3 0 10f
cblb4 blb4 0 10f
cblb5 blb5 0 10f
cblb6 blb6 0 10f
cblb7 blb7 0 10f
cblb8 blb8 0 10f
cblb9 blb9 0 10f
cblb10 blb10 0 10f
cblb11 blb11 0 10f
cblb12 blb12 0 10f
cblb13 blb13 0 10f
cblb14 blb14 0 10f
cblb15 blb15 0 10f

* slice gate loads, with the 6 fF wire of each line across the four slices
* DLEQB and SEL are estimates until the column mux is drawn: three 1/0.25 um PMOS gates
* and one column's pass gates in each slice, and four sense amplifiers on SAE.
cdleqb dleqb 0 36f
csel0 sel0 0 30f
csel1 sel1 0 30f
csel2 sel2 0 30f
csel3 sel3 0 30f
csae sae 0 38f
* WDE, D, KEEPB and HOLD: gate area of the write driver and keeper schematics
cwde wde 0 30f
ckeepb0 keepb0 0 28f
ckeepb1 keepb1 0 28f
ckeepb2 keepb2 0 28f
ckeepb3 keepb3 0 28f
chold0 hold0 0 24f
chold1 hold1 0 24f
chold2 hold2 0 24f
chold3 hold3 0 24f
cd0 d0 0 5f
cd1 d1 0 5f
cd2 d2 0 5f
cd3 d3 0 5f

.control
save v(vdd) v(clk) v(ready) v(pcb) v(dleqb) v(wlen) v(wde) v(sae) v(sel0) v(sel1) v(sel2) v(sel3)
+ v(keepb0) v(keepb1) v(keepb2) v(keepb3) v(hold0) v(hold1) v(hold2) v(hold3) v(d0) v(d1) v(d2) v(d3)
+ v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9) v(wl10) v(wl11) v(wl12)
+ v(wl13) v(wl14) v(wl15)
tran 20p 146n
let half = v(vdd)[0]/2

* pulse times of the random read (edge at 15 ns), held read (25 ns) and first park (35 ns)
meas tran tpcb trig v(clk) val=$&half rise=1 td=14n targ v(pcb) val=$&half fall=1 td=14n
meas tran wpcb trig v(pcb) val=$&half fall=1 td=14n targ v(pcb) val=$&half rise=1 td=14n
meas tran twl trig v(clk) val=$&half rise=1 td=14n targ v(wl5) val=$&half rise=1 td=14n
meas tran wwl trig v(wl5) val=$&half rise=1 td=14n targ v(wl5) val=$&half fall=1 td=14n
meas tran gap trig v(pcb) val=$&half rise=1 td=14n targ v(wl5) val=$&half rise=1 td=14n
meas tran tsae trig v(clk) val=$&half rise=1 td=14n targ v(sae) val=$&half rise=1 td=14n
meas tran esae trig v(clk) val=$&half fall=1 td=14n targ v(sae) val=$&half fall=1 td=14n
meas tran wsel trig v(sel1) val=$&half rise=1 td=14n targ v(sel1) val=$&half fall=1 td=14n
meas tran weq trig v(dleqb) val=$&half fall=1 td=24n targ v(dleqb) val=$&half rise=1 td=24n
meas tran eqsel trig v(dleqb) val=$&half rise=1 td=24n targ v(sel2) val=$&half rise=1 td=24n
meas tran tsaeh trig v(clk) val=$&half rise=1 td=24n targ v(sae) val=$&half rise=1 td=24n
meas tran selsae trig v(sel2) val=$&half fall=1 td=24n targ v(sae) val=$&half rise=1 td=24n
meas tran twde trig v(clk) val=$&half rise=1 td=34n targ v(wde) val=$&half rise=1 td=34n
meas tran wwde trig v(wde) val=$&half rise=1 td=34n targ v(wde) val=$&half fall=1 td=34n
let clk_to_pcb_ns = tpcb*1e9
let pcb_width_ns = wpcb*1e9
let clk_to_wl_ns = twl*1e9
let wl_width_ns = wwl*1e9
let pcb_to_wl_ns = gap*1e9
let clk_to_sae_ns = tsae*1e9
let sae_end_ns = esae*1e9
let sel_read_width_ns = wsel*1e9
let dleqb_width_ns = weq*1e9
let dleqb_to_sel_ns = eqsel*1e9
let clk_to_sae_held_ns = tsaeh*1e9
let sel_to_sae_held_ns = selsae*1e9
let clk_to_wde_ns = twde*1e9
let wde_width_ns = wwde*1e9
print clk_to_pcb_ns pcb_width_ns clk_to_wl_ns wl_width_ns pcb_to_wl_ns clk_to_sae_ns sae_end_ns sel_read_width_ns
print dleqb_width_ns dleqb_to_sel_ns clk_to_sae_held_ns sel_to_sae_held_ns clk_to_wde_ns wde_width_ns

* Resample on a 20 ps grid, so that cycle k's high phase starts at sample 250 + 500 k.
linearize v(vdd) v(ready) v(pcb) v(dleqb) v(wlen) v(wde) v(sae) v(sel0) v(sel1) v(sel2) v(sel3)
+ v(keepb0) v(keepb1) v(keepb2) v(keepb3) v(hold0) v(hold1) v(hold2) v(hold3) v(d0) v(d1) v(d2) v(d3)
+ v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9) v(wl10) v(wl11) v(wl12)
+ v(wl13) v(wl14) v(wl15)
let half = v(vdd)[0]/2

* expected decisions of cycles 1 to 13, with column 4 and row 16 for none
compose want_pcb values 1 0 1 0 0 0 0 1 0 1 1 0 0
compose want_dleqb values 1 1 0 0 0 0 0 0 0 1 0 0 0
compose want_wlen values 1 0 0 0 0 1 0 0 1 1 0 1 0
compose want_wde values 0 0 1 1 1 1 0 1 0 0 1 0 0
compose want_sae values 1 1 0 0 0 0 0 0 0 1 0 0 0
compose want_sel values 1 2 0 1 2 3 4 2 4 1 1 4 4
compose want_row values 5 16 16 16 16 9 16 16 3 12 16 6 16
compose want_ready values 1 1 1 1 1 1 1 1 0 1 1 1 1
compose want_hold values 0 0 0 1 3 7 0 0 4 0 0 2 0
compose want_d values 0 0 5 10 3 12 12 15 15 15 0 0 0

* Check each cycle's high phase, and that the low phase is quiet from 0.8 ns after the fall of CLK.
* The gap allows for the gates between CLK and the end of SAE, which sae_end_ns gives.
let mismatches = 0
let checks = 0
let low_phase_pulses = 0
let cycle = 1
while cycle le 13
  let first = 250 + 500*cycle
  let edge = first + 290
  let last = first + 500
  let pcb_seen = vecmin(v(pcb)[first,edge]) lt half
  let dleqb_seen = vecmin(v(dleqb)[first,edge]) lt half
  let wlen_seen = vecmax(v(wlen)[first,edge]) gt half
  let wde_seen = vecmax(v(wde)[first,edge]) gt half
  let sae_seen = vecmax(v(sae)[first,edge]) gt half
  let late = 0
  let sel_seen = 4
  let sel_count = 0
  let keepb_bad = 0
  foreach column 0 1 2 3
    if vecmax(v(sel$column)[first,edge]) gt half
      let sel_seen = $column
      let sel_count = sel_count + 1
    end
    let keepb_want = pcb_seen
    if wde_seen and sel_seen eq $column
      let keepb_want = 1
    end
    if (vecmax(v(keepb$column)[first,edge]) gt half) ne keepb_want
      let keepb_bad = keepb_bad + 1
    end
    if vecmax(v(sel$column)[edge,last]) gt half or vecmax(v(keepb$column)[edge,last]) gt half
      let late = late + 1
    end
  end
  let row_seen = 16
  let row_count = 0
  foreach line 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    if vecmax(v(wl$line)[first,edge]) gt half
      let row_seen = $line
      let row_count = row_count + 1
    end
    if vecmax(v(wl$line)[edge,last]) gt half
      let late = late + 1
    end
  end
  if vecmin(v(pcb)[edge,last]) lt half or vecmin(v(dleqb)[edge,last]) lt half
    let late = late + 10
  end
  if vecmax(v(wlen)[edge,last]) gt half or vecmax(v(wde)[edge,last]) gt half
    let late = late + 100
  end
  if vecmax(v(sae)[edge,last]) gt half
    let late = late + 1000
  end
  let low_phase_pulses = low_phase_pulses + (late gt 0)
  let ready_seen = v(ready)[first - 15] gt half
  let hold_seen = (v(hold0)[first + 100] gt half) + 2*(v(hold1)[first + 100] gt half)
  let hold_seen = hold_seen + 4*(v(hold2)[first + 100] gt half) + 8*(v(hold3)[first + 100] gt half)
  let d_seen = (v(d0)[first + 100] gt half) + 2*(v(d1)[first + 100] gt half)
  let d_seen = d_seen + 4*(v(d2)[first + 100] gt half) + 8*(v(d3)[first + 100] gt half)
  let index = cycle - 1
  let wrong = (pcb_seen ne want_pcb[index]) + (dleqb_seen ne want_dleqb[index]) + (wlen_seen ne want_wlen[index])
  let wrong = wrong + (wde_seen ne want_wde[index]) + (sae_seen ne want_sae[index]) + (sel_seen ne want_sel[index])
  let wrong = wrong + (sel_count gt 1) + (row_seen ne want_row[index]) + (row_count gt 1) + (ready_seen ne want_ready[index])
  let wrong = wrong + (hold_seen ne want_hold[index]) + (d_seen ne want_d[index]) + keepb_bad
  let mismatches = mismatches + wrong
  let checks = checks + 17
  echo "cycle $&cycle: pcb $&pcb_seen dleqb $&dleqb_seen wlen $&wlen_seen wde $&wde_seen sae $&sae_seen sel $&sel_seen row $&row_seen ready $&ready_seen hold $&hold_seen d $&d_seen, $&wrong wrong, late $&late"
  let cycle = cycle + 1
end
print checks mismatches low_phase_pulses
.endc
.end
