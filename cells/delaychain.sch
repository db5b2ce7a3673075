v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Sense-enable delay chain} -400 -700 0 0 0.4 0.4 {}
C {ipin.sym} -400 -520 0 0 {name=p1 lab=START}
C {ipin.sym} -400 -550 0 0 {name=p9 lab=STARTW}
C {ipin.sym} -400 -490 0 0 {name=p2 lab=TRIM0}
C {ipin.sym} -400 -460 0 0 {name=p3 lab=TRIM1}
C {ipin.sym} -400 -430 0 0 {name=p4 lab=TRIM2}
C {opin.sym} -380 -400 0 0 {name=p5 lab=SAE}
C {opin.sym} -380 -370 0 0 {name=p6 lab=WLOFF}
C {iopin.sym} -400 -340 0 0 {name=p7 lab=VDD}
C {iopin.sym} -400 -310 0 0 {name=p8 lab=VSS}
T {stages 1 to 11} -20 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MPA[1:11]
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -330 0 1 {name=l1s lab=VDD}
C {lab_pin.sym} -20 -300 0 0 {name=l1g lab=START,O1,O2,O3,O4,O5,O6,O7,O8,O9,O10}
C {lab_pin.sym} 20 -270 0 1 {name=l1d lab=N1,N2,N3,N4,N5,N6,N7,N8,N9,N10,N11}
C {lab_pin.sym} 20 -300 0 1 {name=l1b lab=VDD}
T {NAND pull-up from the stage input, 0.42/0.15: minimum, it only keeps N high before the input rises} 60 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MPB[1:11]
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -230 0 1 {name=l2s lab=VDD}
C {lab_pin.sym} -20 -200 0 0 {name=l2g lab=START,START,START,START,START,START,START,START,STARTW,STARTW,STARTW}
C {lab_pin.sym} 20 -170 0 1 {name=l2d lab=N1,N2,N3,N4,N5,N6,N7,N8,N9,N10,N11}
C {lab_pin.sym} 20 -200 0 1 {name=l2b lab=VDD}
T {NAND pull-up from START, 0.42/0.15: resets every stage at once; stages 9 to 11 take STARTW, so reads stop at the taps} 60 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MNA[1:11]
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -130 0 1 {name=l3d lab=N1,N2,N3,N4,N5,N6,N7,N8,N9,N10,N11}
C {lab_pin.sym} -20 -100 0 0 {name=l3g lab=START,O1,O2,O3,O4,O5,O6,O7,O8,O9,O10}
C {lab_pin.sym} 20 -70 0 1 {name=l3s lab=MID1,MID2,MID3,MID4,MID5,MID6,MID7,MID8,MID9,MID10,MID11}
C {lab_pin.sym} 20 -100 0 1 {name=l3b lab=VSS}
T {stack top, 0.42/0.5: a long NMOS like the bitcell's access device, so each stage follows NMOS current over corners; at L 1.0 the step grew to 0.2 ns} 60 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNB[1:11]
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l4d lab=MID1,MID2,MID3,MID4,MID5,MID6,MID7,MID8,MID9,MID10,MID11}
C {lab_pin.sym} -20 0 0 0 {name=l4g lab=START,START,START,START,START,START,START,START,STARTW,STARTW,STARTW}
C {lab_pin.sym} 20 30 0 1 {name=l4s lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4b lab=VSS}
T {stack bottom, 0.5/0.15: the bitcell's pull-down device, held on by START or STARTW as QB holds the cell's} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MC1
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 70 0 1 {name=l5d lab=N1}
C {lab_pin.sym} -20 100 0 0 {name=l5g lab=VSS}
C {lab_pin.sym} 20 130 0 1 {name=l5s lab=VSS}
C {lab_pin.sym} 20 100 0 1 {name=l5b lab=VSS}
T {stage 1 load, off 0.42/0.5: a drain junction loads N as the access drains load a bitline; small, for code 0 near 0.25 ns at tt} 60 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MC[2:8]
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 170 0 1 {name=l6d lab=N2,N3,N4,N5,N6,N7,N8}
C {lab_pin.sym} -20 200 0 0 {name=l6g lab=VSS}
C {lab_pin.sym} 20 230 0 1 {name=l6s lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l6b lab=VSS}
T {tap stage load, off 0.42/0.5: small, the long stack already sets a trim step near 135 ps at tt} 60 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MC[9:11]
W=3.6
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 270 0 1 {name=l7d lab=N9,N10,N11}
C {lab_pin.sym} -20 300 0 0 {name=l7g lab=VSS}
C {lab_pin.sym} 20 330 0 1 {name=l7s lab=VSS}
C {lab_pin.sym} 20 300 0 1 {name=l7b lab=VSS}
T {write-end stage load, off 3.6/0.5: puts WLOFF half again past the slowest write} 60 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MPO[1:11]
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 370 0 1 {name=l8s lab=VDD}
C {lab_pin.sym} -20 400 0 0 {name=l8g lab=N1,N2,N3,N4,N5,N6,N7,N8,N9,N10,N11}
C {lab_pin.sym} 20 430 0 1 {name=l8d lab=O1,O2,O3,O4,O5,O6,O7,O8,O9,O10,O11}
C {lab_pin.sym} 20 400 0 1 {name=l8b lab=VDD}
T {output pull-up, 0.84/0.15: fast rise, so the NMOS stack above sets the stage delay} 60 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=MNO[1:11]
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 470 0 1 {name=l9d lab=O1,O2,O3,O4,O5,O6,O7,O8,O9,O10,O11}
C {lab_pin.sym} -20 500 0 0 {name=l9g lab=N1,N2,N3,N4,N5,N6,N7,N8,N9,N10,N11}
C {lab_pin.sym} 20 530 0 1 {name=l9s lab=VSS}
C {lab_pin.sym} 20 500 0 1 {name=l9b lab=VSS}
T {output pull-down, 0.42/0.15: minimum, it only resets the tap} 60 480 0 0 0.2 0.2 {}
T {trim decode and tap select} 1180 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -300 0 0 {name=MPT[0:2]
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 -330 0 1 {name=l10s lab=VDD}
C {lab_pin.sym} 1180 -300 0 0 {name=l10g lab=TRIM0,TRIM1,TRIM2}
C {lab_pin.sym} 1220 -270 0 1 {name=l10d lab=TRIMB0,TRIMB1,TRIMB2}
C {lab_pin.sym} 1220 -300 0 1 {name=l10b lab=VDD}
T {TRIM complement, 0.84/0.15: static level, twice the NMOS for a balanced inverter} 1260 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -200 0 0 {name=MNT[0:2]
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 -230 0 1 {name=l11d lab=TRIMB0,TRIMB1,TRIMB2}
C {lab_pin.sym} 1180 -200 0 0 {name=l11g lab=TRIM0,TRIM1,TRIM2}
C {lab_pin.sym} 1220 -170 0 1 {name=l11s lab=VSS}
C {lab_pin.sym} 1220 -200 0 1 {name=l11b lab=VSS}
T {TRIM complement, 0.42/0.15: minimum, static level} 1260 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -100 0 0 {name=MPRE
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 -130 0 1 {name=l12s lab=VDD}
C {lab_pin.sym} 1180 -100 0 0 {name=l12g lab=START}
C {lab_pin.sym} 1220 -70 0 1 {name=l12d lab=X}
C {lab_pin.sym} 1220 -100 0 1 {name=l12b lab=VDD}
T {select node precharge, 0.84/0.15: restores X while the selected tap is still falling} 1260 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MKEEP
W=0.42
L=1.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 -30 0 1 {name=l13s lab=VDD}
C {lab_pin.sym} 1180 0 0 0 {name=l13g lab=SAE}
C {lab_pin.sym} 1220 30 0 1 {name=l13d lab=X}
C {lab_pin.sym} 1220 0 0 1 {name=l13b lab=VDD}
T {keeper, 0.42/1.0: long and weak, it holds X high until the tap but loses to the select stack} 1260 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=MR[0:1]
W=1.26
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 70 0 1 {name=l14d lab=X}
C {lab_pin.sym} 1180 100 0 0 {name=l14g lab=TRIMB2,TRIM2}
C {lab_pin.sym} 1220 130 0 1 {name=l14s lab=A0,A1}
C {lab_pin.sym} 1220 100 0 1 {name=l14b lab=VSS}
T {select by TRIM2, 1.26/0.15: four in series, each 2.5 times the access width, so the select adds one stage delay} 1260 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MQ[0:3]
W=1.26
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 170 0 1 {name=l15d lab=A0,A0,A1,A1}
C {lab_pin.sym} 1180 200 0 0 {name=l15g lab=TRIMB1,TRIM1,TRIMB1,TRIM1}
C {lab_pin.sym} 1220 230 0 1 {name=l15s lab=B0,B1,B2,B3}
C {lab_pin.sym} 1220 200 0 1 {name=l15b lab=VSS}
T {select by TRIM1, as MR} 1260 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=ML[0:7]
W=1.26
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 270 0 1 {name=l16d lab=B0,B0,B1,B1,B2,B2,B3,B3}
C {lab_pin.sym} 1180 300 0 0 {name=l16g lab=TRIMB0,TRIM0,TRIMB0,TRIM0,TRIMB0,TRIM0,TRIMB0,TRIM0}
C {lab_pin.sym} 1220 330 0 1 {name=l16s lab=C0,C1,C2,C3,C4,C5,C6,C7}
C {lab_pin.sym} 1220 300 0 1 {name=l16b lab=VSS}
T {select by TRIM0, as MR} 1260 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=MTAP[0:7]
W=1.26
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 370 0 1 {name=l17d lab=C0,C1,C2,C3,C4,C5,C6,C7}
C {lab_pin.sym} 1180 400 0 0 {name=l17g lab=O1,O2,O3,O4,O5,O6,O7,O8}
C {lab_pin.sym} 1220 430 0 1 {name=l17s lab=VSS}
C {lab_pin.sym} 1220 400 0 1 {name=l17b lab=VSS}
T {tap input, as MR; code k discharges X from tap k + 1} 1260 380 0 0 0.2 0.2 {}
T {outputs} 2380 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -300 0 0 {name=MPS
W=1.26
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2420 -330 0 1 {name=l18s lab=VDD}
C {lab_pin.sym} 2380 -300 0 0 {name=l18g lab=X}
C {lab_pin.sym} 2420 -270 0 1 {name=l18d lab=SAE}
C {lab_pin.sym} 2420 -300 0 1 {name=l18b lab=VDD}
T {SAE driver, 1.26/0.15: two standard-cell inputs and the keeper gate, sized down to load X little} 2460 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -200 0 0 {name=MNS
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2420 -230 0 1 {name=l19d lab=SAE}
C {lab_pin.sym} 2380 -200 0 0 {name=l19g lab=X}
C {lab_pin.sym} 2420 -170 0 1 {name=l19s lab=VSS}
C {lab_pin.sym} 2420 -200 0 1 {name=l19b lab=VSS}
T {SAE driver, 0.5/0.15: reset edge only} 2460 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -100 0 0 {name=MPW1
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2420 -130 0 1 {name=l20s lab=VDD}
C {lab_pin.sym} 2380 -100 0 0 {name=l20g lab=O11}
C {lab_pin.sym} 2420 -70 0 1 {name=l20d lab=WLOFFB}
C {lab_pin.sym} 2420 -100 0 1 {name=l20b lab=VDD}
T {WLOFF NAND with O11, 0.84/0.15: light load on the last tap} 2460 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=MNW1
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2420 -30 0 1 {name=l21d lab=WLOFFB}
C {lab_pin.sym} 2380 0 0 0 {name=l21g lab=O11}
C {lab_pin.sym} 2420 30 0 1 {name=l21s lab=WLOFFS}
C {lab_pin.sym} 2420 0 0 1 {name=l21b lab=VSS}
T {WLOFF NAND, 0.84/0.15: two in series, light load on the last tap} 2460 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 100 0 0 {name=MPW2
W=1.68
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2420 70 0 1 {name=l22s lab=VDD}
C {lab_pin.sym} 2380 100 0 0 {name=l22g lab=WLOFFB}
C {lab_pin.sym} 2420 130 0 1 {name=l22d lab=WLOFF}
C {lab_pin.sym} 2420 100 0 1 {name=l22b lab=VDD}
T {WLOFF driver, 1.68/0.15: two standard-cell inputs in the timing block} 2460 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 200 0 0 {name=MNW2
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2420 170 0 1 {name=l23d lab=WLOFF}
C {lab_pin.sym} 2380 200 0 0 {name=l23g lab=WLOFFB}
C {lab_pin.sym} 2420 230 0 1 {name=l23s lab=VSS}
C {lab_pin.sym} 2420 200 0 1 {name=l23b lab=VSS}
T {WLOFF driver, 0.84/0.15: as MPW2} 2460 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 300 0 0 {name=MPW1S
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2420 270 0 1 {name=l25s lab=VDD}
C {lab_pin.sym} 2380 300 0 0 {name=l25g lab=STARTW}
C {lab_pin.sym} 2420 330 0 1 {name=l25d lab=WLOFFB}
C {lab_pin.sym} 2420 300 0 1 {name=l25b lab=VDD}
T {WLOFF NAND, STARTW input, as MPW1: WLOFF falls with STARTW, not after the chain resets} 2460 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 400 0 0 {name=MNW1S
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2420 370 0 1 {name=l26d lab=WLOFFS}
C {lab_pin.sym} 2380 400 0 0 {name=l26g lab=STARTW}
C {lab_pin.sym} 2420 430 0 1 {name=l26s lab=VSS}
C {lab_pin.sym} 2420 400 0 1 {name=l26b lab=VSS}
T {WLOFF NAND, STARTW input, as MNW1} 2460 380 0 0 0.2 0.2 {}
