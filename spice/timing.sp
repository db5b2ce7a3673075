* noaburst timing block

.include ../build/cells/delaychain.spice

.subckt timing CLK TRIM0 TRIM1 TRIM2 C_PRE C_WL C_RD C_HRD C_WR C_COL0 C_COL1
+ C_ROW0 C_ROW1 C_ROW2 C_ROW3 C_HOLD0 C_HOLD1 C_HOLD2 C_HOLD3 DIN0 DIN1 DIN2 DIN3
+ PCB DLEQB SEL0 SEL1 SEL2 SEL3 SAE WDE KEEPB0 KEEPB1 KEEPB2 KEEPB3 HOLD0 HOLD1 HOLD2 HOLD3
+ RA0 RA1 RA2 RA3 WLEN D0 D1 D2 D3 VDD VSS

* clocks
* The latches get their own clock buffer, so their load does not slow the pulse edges.
xclatch CLK VSS VSS VDD VDD cklatch sky130_fd_sc_hd__clkbuf_4
xcpulse CLK VSS VSS VDD VDD ck sky130_fd_sc_hd__clkbuf_2

* decision latches, transparent while CLK is low
xlpre C_PRE cklatch VSS VSS VDD VDD pre sky130_fd_sc_hd__dlxtn_1
xlwl C_WL cklatch VSS VSS VDD VDD wl sky130_fd_sc_hd__dlxtn_1
xlrd C_RD cklatch VSS VSS VDD VDD rd sky130_fd_sc_hd__dlxtn_1
xlhrd C_HRD cklatch VSS VSS VDD VDD hrd sky130_fd_sc_hd__dlxtn_1
xlwr C_WR cklatch VSS VSS VDD VDD wr sky130_fd_sc_hd__dlxtn_1
xlcol0 C_COL0 cklatch VSS VSS VDD VDD col0 sky130_fd_sc_hd__dlxtn_1
xlcol1 C_COL1 cklatch VSS VSS VDD VDD col1 sky130_fd_sc_hd__dlxtn_1
xlrow0 C_ROW0 cklatch VSS VSS VDD VDD RA0 sky130_fd_sc_hd__dlxtn_1
xlrow1 C_ROW1 cklatch VSS VSS VDD VDD RA1 sky130_fd_sc_hd__dlxtn_1
xlrow2 C_ROW2 cklatch VSS VSS VDD VDD RA2 sky130_fd_sc_hd__dlxtn_1
xlrow3 C_ROW3 cklatch VSS VSS VDD VDD RA3 sky130_fd_sc_hd__dlxtn_1
xlhold0 C_HOLD0 cklatch VSS VSS VDD VDD holdq0 sky130_fd_sc_hd__dlxtn_1
xlhold1 C_HOLD1 cklatch VSS VSS VDD VDD holdq1 sky130_fd_sc_hd__dlxtn_1
xlhold2 C_HOLD2 cklatch VSS VSS VDD VDD holdq2 sky130_fd_sc_hd__dlxtn_1
xlhold3 C_HOLD3 cklatch VSS VSS VDD VDD holdq3 sky130_fd_sc_hd__dlxtn_1
xldin0 DIN0 cklatch VSS VSS VDD VDD D0 sky130_fd_sc_hd__dlxtn_1
xldin1 DIN1 cklatch VSS VSS VDD VDD D1 sky130_fd_sc_hd__dlxtn_1
xldin2 DIN2 cklatch VSS VSS VDD VDD D2 sky130_fd_sc_hd__dlxtn_1
xldin3 DIN3 cklatch VSS VSS VDD VDD D3 sky130_fd_sc_hd__dlxtn_1

* decoded levels
* Writes equalise the data lines too, so a driven column never meets the last write's data.
xaccess rd hrd wr VSS VSS VDD VDD access sky130_fd_sc_hd__or3_1
xwlwr wl wr VSS VSS VDD VDD wlwr sky130_fd_sc_hd__or2_1
xdec0 col0 col1 VSS VSS VDD VDD dec0 sky130_fd_sc_hd__nor2_1
xdec1 col1 col0 VSS VSS VDD VDD dec1 sky130_fd_sc_hd__and2b_1
xdec2 col0 col1 VSS VSS VDD VDD dec2 sky130_fd_sc_hd__and2b_1
xdec3 col0 col1 VSS VSS VDD VDD dec3 sky130_fd_sc_hd__and2_1

* precharge and equalise window
xwin1 ck VSS VSS VDD VDD ckd sky130_fd_sc_hd__clkdlybuf4s50_1
xpch ckd ck pre VSS VSS VDD VDD pch sky130_fd_sc_hd__and3b_4
xpcb pch VSS VSS VDD VDD PCB sky130_fd_sc_hd__inv_8
xeq ckd ck access VSS VSS VDD VDD eq sky130_fd_sc_hd__and3b_1
xdleqb eq VSS VSS VDD VDD DLEQB sky130_fd_sc_hd__inv_4

* held-read sense delay
xheld1 ckd VSS VSS VDD VDD ckh0 sky130_fd_sc_hd__clkdlybuf4s15_1
xheld2 ckh0 VSS VSS VDD VDD ckh sky130_fd_sc_hd__clkdlybuf4s25_1

* word line and write drive, from the end of the window to WLOFF
xstart ck ckd wlwr VSS VSS VDD VDD start sky130_fd_sc_hd__and3_2
xchain start TRIM0 TRIM1 TRIM2 saetap wloff VDD VSS delaychain
xwlen wloff ck ckd wl VSS VSS VDD VDD WLEN sky130_fd_sc_hd__and4b_4
xwde wloff ck ckd wr VSS VSS VDD VDD wde_int sky130_fd_sc_hd__and4b_2
xwdeb wde_int VSS VSS VDD VDD WDE sky130_fd_sc_hd__buf_4

* column select
xselrd saetap start rd VSS VSS VDD VDD selrd sky130_fd_sc_hd__and3b_1
xselheld ckh ck ckd hrd VSS VSS VDD VDD selheld sky130_fd_sc_hd__and4b_1
xselany selrd wde_int selheld VSS VSS VDD VDD selany sky130_fd_sc_hd__or3_1
xsel0 dec0 selany VSS VSS VDD VDD SEL0 sky130_fd_sc_hd__and2_4
xsel1 dec1 selany VSS VSS VDD VDD SEL1 sky130_fd_sc_hd__and2_4
xsel2 dec2 selany VSS VSS VDD VDD SEL2 sky130_fd_sc_hd__and2_4
xsel3 dec3 selany VSS VSS VDD VDD SEL3 sky130_fd_sc_hd__and2_4

* sense enable
* Two buffers hold SAE back until SEL has dropped, so the latch's kickback stays off the bitline.
* The last gate takes CLK again, so SAE ends one gate after CLK falls however slowly the tap falls.
xsaelate1 saetap VSS VSS VDD VDD saetap1 sky130_fd_sc_hd__buf_1
xsaelate2 saetap1 VSS VSS VDD VDD saetap2 sky130_fd_sc_hd__buf_1
xheldlate1 ckh VSS VSS VDD VDD ckh1 sky130_fd_sc_hd__buf_1
xheldlate2 ckh1 VSS VSS VDD VDD ckh2 sky130_fd_sc_hd__buf_1
xsaeheld ck ckh2 hrd VSS VSS VDD VDD saeheld sky130_fd_sc_hd__and3_1
xsae saetap2 rd saeheld VSS VSS VDD VDD sae_int sky130_fd_sc_hd__a21o_1
xsaeb sae_int ck VSS VSS VDD VDD SAE sky130_fd_sc_hd__and2_4

* keepers off during precharge and on the driven column
xkeep0 wde_int dec0 pch VSS VSS VDD VDD KEEPB0 sky130_fd_sc_hd__a21o_2
xkeep1 wde_int dec1 pch VSS VSS VDD VDD KEEPB1 sky130_fd_sc_hd__a21o_2
xkeep2 wde_int dec2 pch VSS VSS VDD VDD KEEPB2 sky130_fd_sc_hd__a21o_2
xkeep3 wde_int dec3 pch VSS VSS VDD VDD KEEPB3 sky130_fd_sc_hd__a21o_2

* keeper hold levels
xhold0 holdq0 VSS VSS VDD VDD HOLD0 sky130_fd_sc_hd__buf_2
xhold1 holdq1 VSS VSS VDD VDD HOLD1 sky130_fd_sc_hd__buf_2
xhold2 holdq2 VSS VSS VDD VDD HOLD2 sky130_fd_sc_hd__buf_2
xhold3 holdq3 VSS VSS VDD VDD HOLD3 sky130_fd_sc_hd__buf_2

.ends
