* noaburst timing block

.include ../build/cells/delaychain.spice

* Supplies are split so that the power split bench can read each part: VLATCH for the latch
* clock, latches and data flops, VCHAIN for the delay chain, VDRIVE for the drivers of the
* lines that leave the block, VDD for the gates in between.
.subckt timing CLK TRIM0 TRIM1 TRIM2 C_PRE C_WL C_RD C_HRD C_WR C_COL0 C_COL1
+ C_ROW0 C_ROW1 C_ROW2 C_ROW3 C_HOLD0 C_HOLD1 C_HOLD2 C_HOLD3 DIN0 DIN1 DIN2 DIN3
+ PCB DLEQB SEL0 SEL1 SEL2 SEL3 SAE WDE KEEPB0 KEEPB1 KEEPB2 KEEPB3 HOLD0 HOLD1 HOLD2 HOLD3
+ RA0 RA1 RA2 RA3 WLEN D0 D1 D2 D3 VLATCH VCHAIN VDRIVE VDD VSS

* clocks
xclatch CLK VSS VSS VLATCH VLATCH cklatch sky130_fd_sc_hd__clkbuf_2
xcpulse CLK VSS VSS VDD VDD ck sky130_fd_sc_hd__clkbuf_2

* decision latches, transparent while CLK is low
xlpre C_PRE cklatch VSS VSS VLATCH VLATCH pre sky130_fd_sc_hd__dlxtn_1
xlwl C_WL cklatch VSS VSS VLATCH VLATCH wl sky130_fd_sc_hd__dlxtn_1
xlrd C_RD cklatch VSS VSS VLATCH VLATCH rd sky130_fd_sc_hd__dlxtn_1
xlhrd C_HRD cklatch VSS VSS VLATCH VLATCH hrd sky130_fd_sc_hd__dlxtn_1
xlwr C_WR cklatch VSS VSS VLATCH VLATCH wr sky130_fd_sc_hd__dlxtn_1
xlcol0 C_COL0 cklatch VSS VSS VLATCH VLATCH col0 sky130_fd_sc_hd__dlxtn_1
xlcol1 C_COL1 cklatch VSS VSS VLATCH VLATCH col1 sky130_fd_sc_hd__dlxtn_1

* row latches
* They stay ungated. The row decode settles while CLK is low, ahead of the word-line enable,
* which a gated flop that changes after the edge would not allow.
xlrow0 C_ROW0 cklatch VSS VSS VLATCH VLATCH RA0 sky130_fd_sc_hd__dlxtn_1
xlrow1 C_ROW1 cklatch VSS VSS VLATCH VLATCH RA1 sky130_fd_sc_hd__dlxtn_1
xlrow2 C_ROW2 cklatch VSS VSS VLATCH VLATCH RA2 sky130_fd_sc_hd__dlxtn_1
xlrow3 C_ROW3 cklatch VSS VSS VLATCH VLATCH RA3 sky130_fd_sc_hd__dlxtn_1

* keeper hold latches
* They stay ungated, because a HOLD level must never glitch onto a precharged pair.
xlhold0 C_HOLD0 cklatch VSS VSS VLATCH VLATCH holdq0 sky130_fd_sc_hd__dlxtn_1
xlhold1 C_HOLD1 cklatch VSS VSS VLATCH VLATCH holdq1 sky130_fd_sc_hd__dlxtn_1
xlhold2 C_HOLD2 cklatch VSS VSS VLATCH VLATCH holdq2 sky130_fd_sc_hd__dlxtn_1
xlhold3 C_HOLD3 cklatch VSS VSS VLATCH VLATCH holdq3 sky130_fd_sc_hd__dlxtn_1

* write data, clocked only in write cycles
* The gate samples the write decision at the same edge and with the same setup as the
* decision latches. The flops change after the edge, well ahead of the write drive at START.
xgatedin cklatch C_WR VSS VSS VLATCH VLATCH clkdin sky130_fd_sc_hd__dlclkp_1
xfdin0 clkdin DIN0 VSS VSS VLATCH VLATCH D0 sky130_fd_sc_hd__dfxtp_1
xfdin1 clkdin DIN1 VSS VSS VLATCH VLATCH D1 sky130_fd_sc_hd__dfxtp_1
xfdin2 clkdin DIN2 VSS VSS VLATCH VLATCH D2 sky130_fd_sc_hd__dfxtp_1
xfdin3 clkdin DIN3 VSS VSS VLATCH VLATCH D3 sky130_fd_sc_hd__dfxtp_1

* decoded levels
xrdany rd hrd VSS VSS VDD VDD rdany sky130_fd_sc_hd__or2_1
xwlwr wl wr VSS VSS VDD VDD wlwr sky130_fd_sc_hd__or2_1
xland holdq0 holdq1 holdq2 holdq3 VSS VSS VDD VDD land sky130_fd_sc_hd__or4_1
xshort land rd VSS VSS VDD VDD short sky130_fd_sc_hd__and2b_1
xdec0 col0 col1 VSS VSS VDD VDD dec0 sky130_fd_sc_hd__nor2_1
xdec1 col1 col0 VSS VSS VDD VDD dec1 sky130_fd_sc_hd__and2b_1
xdec2 col0 col1 VSS VSS VDD VDD dec2 sky130_fd_sc_hd__and2b_1
xdec3 col0 col1 VSS VSS VDD VDD dec3 sky130_fd_sc_hd__and2_1

* precharge window
xwindow ck VSS VSS VDD VDD ckd sky130_fd_sc_hd__clkdlybuf4s50_1
xpch ckd ck pre VSS VSS VDD VDD pch sky130_fd_sc_hd__and3b_1
xpcb pch VSS VSS VDRIVE VDRIVE PCB sky130_fd_sc_hd__inv_4

* data-line equaliser, off from the end of the window until CLK falls in a read, and while the write driver is on
* The data lines are equalised through the whole low phase, so a read after a write finds them level.
* The equaliser takes a written pair back as the driver lets go, because the driver's pull-up
* kicks a floating data line about 0.25 V above VDD as it turns off.
xeqrd ck ckd rdany VSS VSS VDD VDD eqrdb sky130_fd_sc_hd__nand3_1
xeqoff eqrdb wdeb VSS VSS VDD VDD eqoff sky130_fd_sc_hd__nand2_1
xdleqb eqoff VSS VSS VDRIVE VDRIVE DLEQB sky130_fd_sc_hd__buf_1

* start of the word line and write drive
* START reads the far end of the PCB line, so no word line opens before the precharge is off.
xstartb ck ckd wlwr PCB VSS VSS VDD VDD startb sky130_fd_sc_hd__nand4_1
xstart startb VSS VSS VDD VDD start sky130_fd_sc_hd__inv_2
* A read that lands nothing runs the chain only to its taps. STARTW runs the write end.
xstartw short start VSS VSS VDD VDD startw sky130_fd_sc_hd__and2b_1
xchain start startw TRIM0 TRIM1 TRIM2 saetap wloff VCHAIN VSS delaychain

* word line
* A read that lands no parked word closes at the SAE tap, so the unselected pairs stop near the
* swing of the selected pair. Writes and landing pulses run to the write end.
xwlstop saetap short wloff VSS VSS VDD VDD wlgo sky130_fd_sc_hd__a21oi_1
xwlen start wl wlgo VSS VSS VDRIVE VDRIVE WLEN sky130_fd_sc_hd__and3_4

* write drive
xwloffb wloff VSS VSS VDD VDD wloffb sky130_fd_sc_hd__inv_1
xwdeb start wr wloffb VSS VSS VDD VDD wdeb sky130_fd_sc_hd__nand3_1
xwde wdeb VSS VSS VDRIVE VDRIVE WDE sky130_fd_sc_hd__inv_2
xwdeint wdeb VSS VSS VDD VDD wde_int sky130_fd_sc_hd__inv_1

* column select
* The select logic is NAND-based, because the kit's NOR and OR gates with three series PMOS
* took 0.3 ns and delayed SAE, which waits for the select to fall.
* Both read selects wait for the far end of DLEQB, so no pair meets a data line still being equalised.
* The held-read delay starts from the far end of DLEQB, where the select opens, and runs only in
* reads, so the select stays open for the delay whatever the data lines' load. Started from the
* local equaliser release, it left the drawn slices' select pulse 0.2 ns wide and 1.1 V high.
xheld1 DLEQB VSS VSS VDD VDD ckh0 sky130_fd_sc_hd__clkdlybuf4s15_1
xheld2 ckh0 VSS VSS VDD VDD ckh sky130_fd_sc_hd__clkdlybuf4s50_1
xckhb ckh VSS VSS VDD VDD ckhb sky130_fd_sc_hd__inv_1
* A random read's select stays open about 0.15 ns past the word line's close, so the data lines
* finish sharing the selected pair's charge.
xtapd saetap VSS VSS VDD VDD tapd sky130_fd_sc_hd__clkdlybuf4s15_1
xtapb tapd VSS VSS VDD VDD tapb sky130_fd_sc_hd__inv_1
xrdwin start rd DLEQB VSS VSS VDD VDD rdwin sky130_fd_sc_hd__and3_1
xselrd rdwin tapb VSS VSS VDD VDD selrdb sky130_fd_sc_hd__nand2_1
xselheld ckhb ck DLEQB hrd VSS VSS VDD VDD selheldb sky130_fd_sc_hd__nand4_1
xselany selrdb wdeb selheldb VSS VSS VDD VDD selany sky130_fd_sc_hd__nand3_1
xsel0 dec0 selany VSS VSS VDRIVE VDRIVE SEL0 sky130_fd_sc_hd__and2_2
xsel1 dec1 selany VSS VSS VDRIVE VDRIVE SEL1 sky130_fd_sc_hd__and2_2
xsel2 dec2 selany VSS VSS VDRIVE VDRIVE SEL2 sky130_fd_sc_hd__and2_2
xsel3 dec3 selany VSS VSS VDRIVE VDRIVE SEL3 sky130_fd_sc_hd__and2_2

* sense enable
* SAE reads the far ends of the four SEL lines and fires only once all are low, so the
* latch's kickback stays off the pairs. It ends soon after CLK falls, with the SAE tap.
xclear01 SEL0 SEL1 VSS VSS VDD VDD clear01 sky130_fd_sc_hd__nor2_1
xclear23 SEL2 SEL3 VSS VSS VDD VDD clear23 sky130_fd_sc_hd__nor2_1
xheldsae ckh ck hrd VSS VSS VDD VDD heldsae sky130_fd_sc_hd__and3_1
xsaereq saetap rd heldsae VSS VSS VDD VDD saereq sky130_fd_sc_hd__a21o_1
xsaeb saereq clear01 clear23 VSS VSS VDD VDD saeb sky130_fd_sc_hd__nand3_2
xsae saeb VSS VSS VDRIVE VDRIVE SAE sky130_fd_sc_hd__inv_4

* keepers off during precharge and on the driven column
xkeep0 wde_int dec0 pch VSS VSS VDRIVE VDRIVE KEEPB0 sky130_fd_sc_hd__a21o_1
xkeep1 wde_int dec1 pch VSS VSS VDRIVE VDRIVE KEEPB1 sky130_fd_sc_hd__a21o_1
xkeep2 wde_int dec2 pch VSS VSS VDRIVE VDRIVE KEEPB2 sky130_fd_sc_hd__a21o_1
xkeep3 wde_int dec3 pch VSS VSS VDRIVE VDRIVE KEEPB3 sky130_fd_sc_hd__a21o_1

* keeper hold levels
xhold0 holdq0 VSS VSS VDRIVE VDRIVE HOLD0 sky130_fd_sc_hd__buf_1
xhold1 holdq1 VSS VSS VDRIVE VDRIVE HOLD1 sky130_fd_sc_hd__buf_1
xhold2 holdq2 VSS VSS VDRIVE VDRIVE HOLD2 sky130_fd_sc_hd__buf_1
xhold3 holdq3 VSS VSS VDRIVE VDRIVE HOLD3 sky130_fd_sc_hd__buf_1

.ends
