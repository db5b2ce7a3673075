v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Word-line driver} -400 -500 0 0 0.4 0.4 {}
C {ipin.sym} -380 -400 0 0 {name=p1 lab=PA}
C {ipin.sym} -380 -370 0 0 {name=p2 lab=PB}
C {ipin.sym} -380 -340 0 0 {name=p3 lab=WLEN}
C {opin.sym} -360 -310 0 0 {name=p4 lab=WL}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 -250 0 0 {name=p6 lab=VSS}
T {NAND3} -100 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -380 0 0 {name=M1
W=1.0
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
C {lab_pin.sym} 20 -410 0 1 {name=l1s lab=VDD}
C {lab_pin.sym} -20 -380 0 0 {name=l1g lab=WLEN}
C {lab_pin.sym} 20 -350 0 1 {name=l1d lab=WLB}
C {lab_pin.sym} 20 -380 0 1 {name=l1b lab=VDD}
T {1.0/0.15: ends the word line, WL falls in 0.16 ns at tt; small because WLEN drives 16 of them} 60 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -280 0 0 {name=M2
W=1.0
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
C {lab_pin.sym} 20 -310 0 1 {name=l2s lab=VDD}
C {lab_pin.sym} -20 -280 0 0 {name=l2g lab=PA}
C {lab_pin.sym} 20 -250 0 1 {name=l2d lab=WLB}
C {lab_pin.sym} 20 -280 0 1 {name=l2b lab=VDD}
T {as M1, holds the unselected rows low} 60 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -180 0 0 {name=M3
W=1.0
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
C {lab_pin.sym} 20 -210 0 1 {name=l3s lab=VDD}
C {lab_pin.sym} -20 -180 0 0 {name=l3g lab=PB}
C {lab_pin.sym} 20 -150 0 1 {name=l3d lab=WLB}
C {lab_pin.sym} 20 -180 0 1 {name=l3b lab=VDD}
T {as M1} 60 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -80 0 0 {name=M4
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
C {lab_pin.sym} 20 -110 0 1 {name=l4d lab=WLB}
C {lab_pin.sym} -20 -80 0 0 {name=l4g lab=WLEN}
C {lab_pin.sym} 20 -50 0 1 {name=l4s lab=X1}
C {lab_pin.sym} 20 -80 0 1 {name=l4b lab=VSS}
T {2.0/0.15, top of the stack because WLEN comes last: WL to 50% in 0.12 ns at tt, 0.19 ns at ss} 60 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 20 0 0 {name=M5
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
C {lab_pin.sym} 20 -10 0 1 {name=l5d lab=X1}
C {lab_pin.sym} -20 20 0 0 {name=l5g lab=PA}
C {lab_pin.sym} 20 50 0 1 {name=l5s lab=X2}
C {lab_pin.sym} 20 20 0 1 {name=l5b lab=VSS}
T {as M4, predecoded line settled before WLEN} 60 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=M6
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
C {lab_pin.sym} 20 90 0 1 {name=l6d lab=X2}
C {lab_pin.sym} -20 120 0 0 {name=l6g lab=PB}
C {lab_pin.sym} 20 150 0 1 {name=l6s lab=VSS}
C {lab_pin.sym} 20 120 0 1 {name=l6b lab=VSS}
T {as M4} 60 100 0 0 0.2 0.2 {}
T {Driver} 500 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -380 0 0 {name=M7
W=4.0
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
C {lab_pin.sym} 620 -410 0 1 {name=l7s lab=VDD}
C {lab_pin.sym} 580 -380 0 0 {name=l7g lab=WLB}
C {lab_pin.sym} 620 -350 0 1 {name=l7d lab=WL}
C {lab_pin.sym} 620 -380 0 1 {name=l7b lab=VDD}
T {4.0/0.15: 16 cells and 6 fF of wire, about 33 fF, with a 0.09 ns rise at tt} 660 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -280 0 0 {name=M8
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
C {lab_pin.sym} 620 -310 0 1 {name=l8d lab=WL}
C {lab_pin.sym} 580 -280 0 0 {name=l8g lab=WLB}
C {lab_pin.sym} 620 -250 0 1 {name=l8s lab=VSS}
C {lab_pin.sym} 620 -280 0 1 {name=l8b lab=VSS}
T {2.0/0.15: half the PMOS; also holds unselected word lines low against cell coupling} 660 -300 0 0 0.2 0.2 {}
