v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Two-bit row predecoder} -400 -600 0 0 0.4 0.4 {}
C {ipin.sym} -380 -500 0 0 {name=p1 lab=A0}
C {ipin.sym} -380 -470 0 0 {name=p2 lab=A1}
C {opin.sym} -360 -440 0 0 {name=p3 lab=Y0}
C {opin.sym} -360 -410 0 0 {name=p4 lab=Y1}
C {opin.sym} -360 -380 0 0 {name=p5 lab=Y2}
C {opin.sym} -360 -350 0 0 {name=p6 lab=Y3}
C {iopin.sym} -400 -320 0 0 {name=p7 lab=VDD}
C {iopin.sym} -400 -290 0 0 {name=p8 lab=VSS}
T {Address inverters} -100 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -480 0 0 {name=M1
W=1.3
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
C {lab_pin.sym} 20 -510 0 1 {name=l1s lab=VDD}
C {lab_pin.sym} -20 -480 0 0 {name=l1g lab=A0}
C {lab_pin.sym} 20 -450 0 1 {name=l1d lab=A0B}
C {lab_pin.sym} 20 -480 0 1 {name=l1b lab=VDD}
T {1.3/0.15, twice the NMOS: A0B feeds two NAND2 inputs, static} 60 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -380 0 0 {name=M2
W=0.65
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
C {lab_pin.sym} 20 -410 0 1 {name=l2d lab=A0B}
C {lab_pin.sym} -20 -380 0 0 {name=l2g lab=A0}
C {lab_pin.sym} 20 -350 0 1 {name=l2s lab=VSS}
C {lab_pin.sym} 20 -380 0 1 {name=l2b lab=VSS}
T {0.65/0.15: the address settles while CLK is low, so no speed is needed} 60 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -260 0 0 {name=M3
W=1.3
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
C {lab_pin.sym} 20 -290 0 1 {name=l3s lab=VDD}
C {lab_pin.sym} -20 -260 0 0 {name=l3g lab=A1}
C {lab_pin.sym} 20 -230 0 1 {name=l3d lab=A1B}
C {lab_pin.sym} 20 -260 0 1 {name=l3b lab=VDD}
T {as M1, for A1B} 60 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -160 0 0 {name=M4
W=0.65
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
C {lab_pin.sym} 20 -190 0 1 {name=l4d lab=A1B}
C {lab_pin.sym} -20 -160 0 0 {name=l4g lab=A1}
C {lab_pin.sym} 20 -130 0 1 {name=l4s lab=VSS}
C {lab_pin.sym} 20 -160 0 1 {name=l4b lab=VSS}
T {as M2, for A1B} 60 -180 0 0 0.2 0.2 {}
T {Y0 = A1B and A0B} 500 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -480 0 0 {name=M5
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
C {lab_pin.sym} 620 -510 0 1 {name=l5s lab=VDD}
C {lab_pin.sym} 580 -480 0 0 {name=l5g lab=A1B}
C {lab_pin.sym} 620 -450 0 1 {name=l5d lab=N0}
C {lab_pin.sym} 620 -480 0 1 {name=l5b lab=VDD}
T {NAND2 pull-up, 1.0/0.15: one output inverter to drive} 660 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -380 0 0 {name=M6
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
C {lab_pin.sym} 620 -410 0 1 {name=l6s lab=VDD}
C {lab_pin.sym} 580 -380 0 0 {name=l6g lab=A0B}
C {lab_pin.sym} 620 -350 0 1 {name=l6d lab=N0}
C {lab_pin.sym} 620 -380 0 1 {name=l6b lab=VDD}
T {as M5} 660 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -280 0 0 {name=M7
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 -310 0 1 {name=l7d lab=N0}
C {lab_pin.sym} 580 -280 0 0 {name=l7g lab=A1B}
C {lab_pin.sym} 620 -250 0 1 {name=l7s lab=S0}
C {lab_pin.sym} 620 -280 0 1 {name=l7b lab=VSS}
T {NAND2 stack, 1.0/0.15 each: as strong as one 0.5 um pull-down} 660 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -180 0 0 {name=M8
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 -210 0 1 {name=l8d lab=S0}
C {lab_pin.sym} 580 -180 0 0 {name=l8g lab=A0B}
C {lab_pin.sym} 620 -150 0 1 {name=l8s lab=VSS}
C {lab_pin.sym} 620 -180 0 1 {name=l8b lab=VSS}
T {as M7} 660 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -480 0 0 {name=M9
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 -510 0 1 {name=l9s lab=VDD}
C {lab_pin.sym} 1180 -480 0 0 {name=l9g lab=N0}
C {lab_pin.sym} 1220 -450 0 1 {name=l9d lab=Y0}
C {lab_pin.sym} 1220 -480 0 1 {name=l9b lab=VDD}
T {output, 2.0/0.15: four NAND3 inputs and the predecode wire, about 22 fF} 1260 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -380 0 0 {name=M10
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 -410 0 1 {name=l10d lab=Y0}
C {lab_pin.sym} 1180 -380 0 0 {name=l10g lab=N0}
C {lab_pin.sym} 1220 -350 0 1 {name=l10s lab=VSS}
C {lab_pin.sym} 1220 -380 0 1 {name=l10b lab=VSS}
T {output, 1.0/0.15: half the PMOS for equal edges} 1260 -400 0 0 0.2 0.2 {}
T {Y1 = A1B and A0} 500 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 20 0 0 {name=M11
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
C {lab_pin.sym} 620 -10 0 1 {name=l11s lab=VDD}
C {lab_pin.sym} 580 20 0 0 {name=l11g lab=A1B}
C {lab_pin.sym} 620 50 0 1 {name=l11d lab=N1}
C {lab_pin.sym} 620 20 0 1 {name=l11b lab=VDD}
T {as M5} 660 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 120 0 0 {name=M12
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
C {lab_pin.sym} 620 90 0 1 {name=l12s lab=VDD}
C {lab_pin.sym} 580 120 0 0 {name=l12g lab=A0}
C {lab_pin.sym} 620 150 0 1 {name=l12d lab=N1}
C {lab_pin.sym} 620 120 0 1 {name=l12b lab=VDD}
T {as M5} 660 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 220 0 0 {name=M13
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 190 0 1 {name=l13d lab=N1}
C {lab_pin.sym} 580 220 0 0 {name=l13g lab=A1B}
C {lab_pin.sym} 620 250 0 1 {name=l13s lab=S1}
C {lab_pin.sym} 620 220 0 1 {name=l13b lab=VSS}
T {as M7} 660 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 320 0 0 {name=M14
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 290 0 1 {name=l14d lab=S1}
C {lab_pin.sym} 580 320 0 0 {name=l14g lab=A0}
C {lab_pin.sym} 620 350 0 1 {name=l14s lab=VSS}
C {lab_pin.sym} 620 320 0 1 {name=l14b lab=VSS}
T {as M7} 660 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 20 0 0 {name=M15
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 -10 0 1 {name=l15s lab=VDD}
C {lab_pin.sym} 1180 20 0 0 {name=l15g lab=N1}
C {lab_pin.sym} 1220 50 0 1 {name=l15d lab=Y1}
C {lab_pin.sym} 1220 20 0 1 {name=l15b lab=VDD}
T {as M9} 1260 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 120 0 0 {name=M16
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 90 0 1 {name=l16d lab=Y1}
C {lab_pin.sym} 1180 120 0 0 {name=l16g lab=N1}
C {lab_pin.sym} 1220 150 0 1 {name=l16s lab=VSS}
C {lab_pin.sym} 1220 120 0 1 {name=l16b lab=VSS}
T {as M10} 1260 100 0 0 0.2 0.2 {}
T {Y2 = A1 and A0B} 500 440 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 520 0 0 {name=M17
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
C {lab_pin.sym} 620 490 0 1 {name=l17s lab=VDD}
C {lab_pin.sym} 580 520 0 0 {name=l17g lab=A1}
C {lab_pin.sym} 620 550 0 1 {name=l17d lab=N2}
C {lab_pin.sym} 620 520 0 1 {name=l17b lab=VDD}
T {as M5} 660 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 620 0 0 {name=M18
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
C {lab_pin.sym} 620 590 0 1 {name=l18s lab=VDD}
C {lab_pin.sym} 580 620 0 0 {name=l18g lab=A0B}
C {lab_pin.sym} 620 650 0 1 {name=l18d lab=N2}
C {lab_pin.sym} 620 620 0 1 {name=l18b lab=VDD}
T {as M5} 660 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 720 0 0 {name=M19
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 690 0 1 {name=l19d lab=N2}
C {lab_pin.sym} 580 720 0 0 {name=l19g lab=A1}
C {lab_pin.sym} 620 750 0 1 {name=l19s lab=S2}
C {lab_pin.sym} 620 720 0 1 {name=l19b lab=VSS}
T {as M7} 660 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 820 0 0 {name=M20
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 790 0 1 {name=l20d lab=S2}
C {lab_pin.sym} 580 820 0 0 {name=l20g lab=A0B}
C {lab_pin.sym} 620 850 0 1 {name=l20s lab=VSS}
C {lab_pin.sym} 620 820 0 1 {name=l20b lab=VSS}
T {as M7} 660 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 520 0 0 {name=M21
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 490 0 1 {name=l21s lab=VDD}
C {lab_pin.sym} 1180 520 0 0 {name=l21g lab=N2}
C {lab_pin.sym} 1220 550 0 1 {name=l21d lab=Y2}
C {lab_pin.sym} 1220 520 0 1 {name=l21b lab=VDD}
T {as M9} 1260 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 620 0 0 {name=M22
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 590 0 1 {name=l22d lab=Y2}
C {lab_pin.sym} 1180 620 0 0 {name=l22g lab=N2}
C {lab_pin.sym} 1220 650 0 1 {name=l22s lab=VSS}
C {lab_pin.sym} 1220 620 0 1 {name=l22b lab=VSS}
T {as M10} 1260 600 0 0 0.2 0.2 {}
T {Y3 = A1 and A0} 500 940 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1020 0 0 {name=M23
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
C {lab_pin.sym} 620 990 0 1 {name=l23s lab=VDD}
C {lab_pin.sym} 580 1020 0 0 {name=l23g lab=A1}
C {lab_pin.sym} 620 1050 0 1 {name=l23d lab=N3}
C {lab_pin.sym} 620 1020 0 1 {name=l23b lab=VDD}
T {as M5} 660 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1120 0 0 {name=M24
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
C {lab_pin.sym} 620 1090 0 1 {name=l24s lab=VDD}
C {lab_pin.sym} 580 1120 0 0 {name=l24g lab=A0}
C {lab_pin.sym} 620 1150 0 1 {name=l24d lab=N3}
C {lab_pin.sym} 620 1120 0 1 {name=l24b lab=VDD}
T {as M5} 660 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1220 0 0 {name=M25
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 1190 0 1 {name=l25d lab=N3}
C {lab_pin.sym} 580 1220 0 0 {name=l25g lab=A1}
C {lab_pin.sym} 620 1250 0 1 {name=l25s lab=S3}
C {lab_pin.sym} 620 1220 0 1 {name=l25b lab=VSS}
T {as M7} 660 1200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1320 0 0 {name=M26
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 1290 0 1 {name=l26d lab=S3}
C {lab_pin.sym} 580 1320 0 0 {name=l26g lab=A0}
C {lab_pin.sym} 620 1350 0 1 {name=l26s lab=VSS}
C {lab_pin.sym} 620 1320 0 1 {name=l26b lab=VSS}
T {as M7} 660 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1020 0 0 {name=M27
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 990 0 1 {name=l27s lab=VDD}
C {lab_pin.sym} 1180 1020 0 0 {name=l27g lab=N3}
C {lab_pin.sym} 1220 1050 0 1 {name=l27d lab=Y3}
C {lab_pin.sym} 1220 1020 0 1 {name=l27b lab=VDD}
T {as M9} 1260 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1120 0 0 {name=M28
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 1090 0 1 {name=l28d lab=Y3}
C {lab_pin.sym} 1180 1120 0 0 {name=l28g lab=N3}
C {lab_pin.sym} 1220 1150 0 1 {name=l28s lab=VSS}
C {lab_pin.sym} 1220 1120 0 1 {name=l28b lab=VSS}
T {as M10} 1260 1100 0 0 0.2 0.2 {}
