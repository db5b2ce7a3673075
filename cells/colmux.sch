v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Column mux and data-line equaliser} -400 -700 0 0 0.4 0.4 {}
C {iopin.sym} -400 -560 0 0 {name=p1 lab=BL0}
C {iopin.sym} -400 -530 0 0 {name=p2 lab=BL1}
C {iopin.sym} -400 -500 0 0 {name=p3 lab=BL2}
C {iopin.sym} -400 -470 0 0 {name=p4 lab=BL3}
C {iopin.sym} -400 -440 0 0 {name=p5 lab=BLB0}
C {iopin.sym} -400 -410 0 0 {name=p6 lab=BLB1}
C {iopin.sym} -400 -380 0 0 {name=p7 lab=BLB2}
C {iopin.sym} -400 -350 0 0 {name=p8 lab=BLB3}
C {ipin.sym} -380 -320 0 0 {name=p9 lab=SEL0}
C {ipin.sym} -380 -290 0 0 {name=p10 lab=SEL1}
C {ipin.sym} -380 -260 0 0 {name=p11 lab=SEL2}
C {ipin.sym} -380 -230 0 0 {name=p12 lab=SEL3}
C {ipin.sym} -380 -200 0 0 {name=p13 lab=DLEQB}
C {iopin.sym} -400 -170 0 0 {name=p14 lab=DL}
C {iopin.sym} -400 -140 0 0 {name=p15 lab=DLB}
C {iopin.sym} -400 -110 0 0 {name=p16 lab=VDD}
C {iopin.sym} -400 -80 0 0 {name=p17 lab=VSS}
T {pass gates, columns 0 to 3} -20 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=MNBL[0:3]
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
C {lab_pin.sym} 20 -330 0 1 {name=l1d lab=BL0,BL1,BL2,BL3}
C {lab_pin.sym} -20 -300 0 0 {name=l1g lab=SEL0,SEL1,SEL2,SEL3}
C {lab_pin.sym} 20 -270 0 1 {name=l1s lab=DL}
C {lab_pin.sym} 20 -300 0 1 {name=l1b lab=VSS}
T {write pass, 0.84/0.15: carries the driver's hard 0 onto the bitline; NMOS on DL leaks under 0.1 nA} 60 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=MNBLB[0:3]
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
C {lab_pin.sym} 20 -230 0 1 {name=l2d lab=BLB0,BLB1,BLB2,BLB3}
C {lab_pin.sym} -20 -200 0 0 {name=l2g lab=SEL0,SEL1,SEL2,SEL3}
C {lab_pin.sym} 20 -170 0 1 {name=l2s lab=DLB}
C {lab_pin.sym} 20 -200 0 1 {name=l2b lab=VSS}
T {write pass, as MNBL} 60 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MPBL[0:3]
W=0.84
L=0.25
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
C {lab_pin.sym} 20 -130 0 1 {name=l3s lab=DL}
C {lab_pin.sym} -20 -100 0 0 {name=l3g lab=SELB0,SELB1,SELB2,SELB3}
C {lab_pin.sym} 20 -70 0 1 {name=l3d lab=BL0,BL1,BL2,BL3}
C {lab_pin.sym} 20 -100 0 1 {name=l3b lab=VDD}
T {read pass, 0.84/0.25: the NMOS is off near VDD, so reads go through this; at 0.42 DL lagged the bitline by half its swing} 60 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPBLB[0:3]
W=0.84
L=0.25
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
C {lab_pin.sym} 20 -30 0 1 {name=l4s lab=DLB}
C {lab_pin.sym} -20 0 0 0 {name=l4g lab=SELB0,SELB1,SELB2,SELB3}
C {lab_pin.sym} 20 30 0 1 {name=l4d lab=BLB0,BLB1,BLB2,BLB3}
C {lab_pin.sym} 20 0 0 1 {name=l4b lab=VDD}
T {read pass, as MPBL} 60 -20 0 0 0.2 0.2 {}
T {select inverters} -20 100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MPSEL[0:3]
W=0.42
L=0.25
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
C {lab_pin.sym} 20 170 0 1 {name=l5s lab=VDD}
C {lab_pin.sym} -20 200 0 0 {name=l5g lab=SEL0,SEL1,SEL2,SEL3}
C {lab_pin.sym} 20 230 0 1 {name=l5d lab=SELB0,SELB1,SELB2,SELB3}
C {lab_pin.sym} 20 200 0 1 {name=l5b lab=VDD}
T {SEL complement, 0.42/0.25: two small pass gates load it; L 0.25 as for every PMOS here} 60 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MNSEL[0:3]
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
C {lab_pin.sym} 20 270 0 1 {name=l6d lab=SELB0,SELB1,SELB2,SELB3}
C {lab_pin.sym} -20 300 0 0 {name=l6g lab=SEL0,SEL1,SEL2,SEL3}
C {lab_pin.sym} 20 330 0 1 {name=l6s lab=VSS}
C {lab_pin.sym} 20 300 0 1 {name=l6b lab=VSS}
T {SEL complement, minimum width} 60 280 0 0 0.2 0.2 {}
T {data-line equaliser} 1180 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -300 0 0 {name=MPDL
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
C {lab_pin.sym} 1220 -330 0 1 {name=l7s lab=VDD}
C {lab_pin.sym} 1180 -300 0 0 {name=l7g lab=DLEQB}
C {lab_pin.sym} 1220 -270 0 1 {name=l7d lab=DL}
C {lab_pin.sym} 1220 -300 0 1 {name=l7b lab=VDD}
T {DL pull-up, 0.42/0.15: short channel, so it injects little charge onto DL as DLEQB turns it off} 1260 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=MPDLB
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
C {lab_pin.sym} 1220 -230 0 1 {name=l8s lab=VDD}
C {lab_pin.sym} 1180 -200 0 0 {name=l8g lab=DLEQB}
C {lab_pin.sym} 1220 -170 0 1 {name=l8d lab=DLB}
C {lab_pin.sym} 1220 -200 0 1 {name=l8b lab=VDD}
T {DLB pull-up, as MPDL} 1260 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -100 0 0 {name=MPEQ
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
C {lab_pin.sym} 1220 -130 0 1 {name=l9s lab=DL}
C {lab_pin.sym} 1180 -100 0 0 {name=l9g lab=DLEQB}
C {lab_pin.sym} 1220 -70 0 1 {name=l9d lab=DLB}
C {lab_pin.sym} 1220 -100 0 1 {name=l9b lab=VDD}
T {equaliser, as MPDL: the pair leaves the window equal to within the pull-ups' mismatch} 1260 -120 0 0 0.2 0.2 {}
