v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Write driver} -300 -700 0 0 0.4 0.4 {}
C {ipin.sym} -280 -620 0 0 {name=p1 lab=D}
C {ipin.sym} -280 -590 0 0 {name=p2 lab=WDE}
C {opin.sym} -260 -560 0 0 {name=p3 lab=DL}
C {opin.sym} -260 -530 0 0 {name=p4 lab=DLB}
C {iopin.sym} -300 -500 0 0 {name=p5 lab=VDD}
C {iopin.sym} -300 -470 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -500 0 0 {name=M1
W=0.84
L=0.18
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
C {lab_pin.sym} 20 -530 0 1 {name=l1t lab=VDD}
C {lab_pin.sym} -20 -500 0 0 {name=l1g lab=D}
C {lab_pin.sym} 20 -470 0 1 {name=l1b lab=DB}
C {lab_pin.sym} 20 -500 0 1 {name=l1k lab=VDD}
T {data inverter, 0.84/0.18: every PMOS here at L 0.18 leaks 17 times less than at 0.15 for 15 ps at ss} 60 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -400 0 0 {name=M2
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
C {lab_pin.sym} 20 -430 0 1 {name=l2t lab=DB}
C {lab_pin.sym} -20 -400 0 0 {name=l2g lab=D}
C {lab_pin.sym} 20 -370 0 1 {name=l2b lab=VSS}
C {lab_pin.sym} 20 -400 0 1 {name=l2k lab=VSS}
T {data inverter, minimum width} 60 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=M3
W=0.84
L=0.18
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
C {lab_pin.sym} 20 -330 0 1 {name=l3t lab=VDD}
C {lab_pin.sym} -20 -300 0 0 {name=l3g lab=D}
C {lab_pin.sym} 20 -270 0 1 {name=l3b lab=DLUPB}
C {lab_pin.sym} 20 -300 0 1 {name=l3k lab=VDD}
T {NAND of D and WDE, 0.84/0.18: drives the DL pull-up and one inverter} 60 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M4
W=0.84
L=0.18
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
C {lab_pin.sym} 20 -230 0 1 {name=l4t lab=VDD}
C {lab_pin.sym} -20 -200 0 0 {name=l4g lab=WDE}
C {lab_pin.sym} 20 -170 0 1 {name=l4b lab=DLUPB}
C {lab_pin.sym} 20 -200 0 1 {name=l4k lab=VDD}
T {as M3} 60 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=M5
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
C {lab_pin.sym} 20 -130 0 1 {name=l5t lab=DLUPB}
C {lab_pin.sym} -20 -100 0 0 {name=l5g lab=D}
C {lab_pin.sym} 20 -70 0 1 {name=l5b lab=X1}
C {lab_pin.sym} 20 -100 0 1 {name=l5k lab=VSS}
T {NAND stack, 0.84/0.15: the falling edge starts every write} 60 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M6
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
C {lab_pin.sym} 20 -30 0 1 {name=l6t lab=X1}
C {lab_pin.sym} -20 0 0 0 {name=l6g lab=WDE}
C {lab_pin.sym} 20 30 0 1 {name=l6b lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l6k lab=VSS}
T {as M5} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -300 0 0 {name=M7
W=0.84
L=0.18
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
C {lab_pin.sym} 1420 -330 0 1 {name=l7t lab=VDD}
C {lab_pin.sym} 1380 -300 0 0 {name=l7g lab=DB}
C {lab_pin.sym} 1420 -270 0 1 {name=l7b lab=DLBUPB}
C {lab_pin.sym} 1420 -300 0 1 {name=l7k lab=VDD}
T {NAND of DB and WDE, as M3} 1460 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -200 0 0 {name=M8
W=0.84
L=0.18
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
C {lab_pin.sym} 1420 -230 0 1 {name=l8t lab=VDD}
C {lab_pin.sym} 1380 -200 0 0 {name=l8g lab=WDE}
C {lab_pin.sym} 1420 -170 0 1 {name=l8b lab=DLBUPB}
C {lab_pin.sym} 1420 -200 0 1 {name=l8k lab=VDD}
T {as M3} 1460 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -100 0 0 {name=M9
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
C {lab_pin.sym} 1420 -130 0 1 {name=l9t lab=DLBUPB}
C {lab_pin.sym} 1380 -100 0 0 {name=l9g lab=DB}
C {lab_pin.sym} 1420 -70 0 1 {name=l9b lab=X2}
C {lab_pin.sym} 1420 -100 0 1 {name=l9k lab=VSS}
T {as M5} 1460 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=M10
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
C {lab_pin.sym} 1420 -30 0 1 {name=l10t lab=X2}
C {lab_pin.sym} 1380 0 0 0 {name=l10g lab=WDE}
C {lab_pin.sym} 1420 30 0 1 {name=l10b lab=VSS}
C {lab_pin.sym} 1420 0 0 1 {name=l10k lab=VSS}
T {as M5} 1460 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 150 0 0 {name=M11
W=1.68
L=0.18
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
C {lab_pin.sym} 20 120 0 1 {name=l11t lab=VDD}
C {lab_pin.sym} -20 150 0 0 {name=l11g lab=DLUPB}
C {lab_pin.sym} 20 180 0 1 {name=l11b lab=DLBDN}
C {lab_pin.sym} 20 150 0 1 {name=l11k lab=VDD}
T {inverter to the DLB pull-down, 1.68/0.18: a fanout near 3 onto the 2 um gate} 60 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=M12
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
C {lab_pin.sym} 20 220 0 1 {name=l12t lab=DLBDN}
C {lab_pin.sym} -20 250 0 0 {name=l12g lab=DLUPB}
C {lab_pin.sym} 20 280 0 1 {name=l12b lab=VSS}
C {lab_pin.sym} 20 250 0 1 {name=l12k lab=VSS}
T {as M11, half width for the NMOS} 60 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 150 0 0 {name=M13
W=1.68
L=0.18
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
C {lab_pin.sym} 1420 120 0 1 {name=l13t lab=VDD}
C {lab_pin.sym} 1380 150 0 0 {name=l13g lab=DLBUPB}
C {lab_pin.sym} 1420 180 0 1 {name=l13b lab=DLDN}
C {lab_pin.sym} 1420 150 0 1 {name=l13k lab=VDD}
T {inverter to the DL pull-down, as M11} 1460 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 250 0 0 {name=M14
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
C {lab_pin.sym} 1420 220 0 1 {name=l14t lab=DLDN}
C {lab_pin.sym} 1380 250 0 0 {name=l14g lab=DLBUPB}
C {lab_pin.sym} 1420 280 0 1 {name=l14b lab=VSS}
C {lab_pin.sym} 1420 250 0 1 {name=l14k lab=VSS}
T {as M12} 1460 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=M15
W=1.0
L=0.18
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
C {lab_pin.sym} 20 370 0 1 {name=l15t lab=VDD}
C {lab_pin.sym} -20 400 0 0 {name=l15g lab=DLUPB}
C {lab_pin.sym} 20 430 0 1 {name=l15b lab=DL}
C {lab_pin.sym} 20 400 0 1 {name=l15k lab=VDD}
T {DL pull-up, 1.0/0.18: lifts an old low line through the mux; half the pull-down to keep DL light} 60 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1400 0 0 {name=M16
W=2.0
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
C {lab_pin.sym} 20 1370 0 1 {name=l16t lab=DL}
C {lab_pin.sym} -20 1400 0 0 {name=l16g lab=DLDN}
C {lab_pin.sym} 20 1430 0 1 {name=l16b lab=VSS}
C {lab_pin.sym} 20 1400 0 1 {name=l16k lab=VSS}
T {DL pull-down, 2.0/0.15: the mux limits the write, and a 6 um driver gains only 50 ps at ss} 60 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 400 0 0 {name=M17
W=1.0
L=0.18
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
C {lab_pin.sym} 1420 370 0 1 {name=l17t lab=VDD}
C {lab_pin.sym} 1380 400 0 0 {name=l17g lab=DLBUPB}
C {lab_pin.sym} 1420 430 0 1 {name=l17b lab=DLB}
C {lab_pin.sym} 1420 400 0 1 {name=l17k lab=VDD}
T {DLB pull-up, as M15} 1460 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 500 0 0 {name=M18
W=2.0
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
C {lab_pin.sym} 1420 470 0 1 {name=l18t lab=DLB}
C {lab_pin.sym} 1380 500 0 0 {name=l18g lab=DLBDN}
C {lab_pin.sym} 1420 530 0 1 {name=l18b lab=VSS}
C {lab_pin.sym} 1420 500 0 1 {name=l18k lab=VSS}
T {DLB pull-down, as M16} 1460 480 0 0 0.2 0.2 {}
