v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bitline keeper} -300 -700 0 0 0.4 0.4 {}
C {iopin.sym} -300 -620 0 0 {name=p1 lab=BL}
C {iopin.sym} -300 -590 0 0 {name=p2 lab=BLB}
C {ipin.sym} -280 -560 0 0 {name=p3 lab=KEEPB}
C {ipin.sym} -280 -530 0 0 {name=p4 lab=HOLD}
C {iopin.sym} -300 -500 0 0 {name=p5 lab=VDD}
C {iopin.sym} -300 -470 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -500 0 0 {name=M1
W=2.0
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
C {lab_pin.sym} 20 -530 0 1 {name=l1t lab=VDD}
C {lab_pin.sym} -20 -500 0 0 {name=l1g lab=KEEPB}
C {lab_pin.sym} 20 -470 0 1 {name=l1b lab=PTAIL}
C {lab_pin.sym} 20 -500 0 1 {name=l1k lab=VDD}
T {PMOS enable, 2/0.25: twice a pair device, so it adds little to the restoring path} 60 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=M2
W=1.0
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
C {lab_pin.sym} 20 -430 0 1 {name=l2t lab=PTAIL}
C {lab_pin.sym} -20 -400 0 0 {name=l2g lab=BLB}
C {lab_pin.sym} 20 -370 0 1 {name=l2b lab=BL}
C {lab_pin.sym} 20 -400 0 1 {name=l2k lab=VDD}
T {restore BL, 1/0.25: L 0.25 leaks 0.03 nA into a held low line at ff; lifts the high line back within a landing pulse} 60 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -400 0 0 {name=M3
W=1.0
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
C {lab_pin.sym} 1420 -430 0 1 {name=l3t lab=PTAIL}
C {lab_pin.sym} 1380 -400 0 0 {name=l3g lab=BL}
C {lab_pin.sym} 1420 -370 0 1 {name=l3b lab=BLB}
C {lab_pin.sym} 1420 -400 0 1 {name=l3k lab=VDD}
T {restore BLB, as M2 so both lines see equal load} 1460 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -250 0 0 {name=M4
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
C {lab_pin.sym} 20 -280 0 1 {name=l4t lab=VDD}
C {lab_pin.sym} -20 -250 0 0 {name=l4g lab=HOLD}
C {lab_pin.sym} 20 -220 0 1 {name=l4b lab=NBL}
C {lab_pin.sym} 20 -250 0 1 {name=l4k lab=VDD}
T {NAND of HOLD and BLB, minimum width: only sets the pull-down gate while HOLD is high} 60 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -150 0 0 {name=M5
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
C {lab_pin.sym} 20 -180 0 1 {name=l5t lab=VDD}
C {lab_pin.sym} -20 -150 0 0 {name=l5g lab=BLB}
C {lab_pin.sym} 20 -120 0 1 {name=l5b lab=NBL}
C {lab_pin.sym} 20 -150 0 1 {name=l5k lab=VDD}
T {as M4, minimum size because its gate sits on BLB} 60 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -50 0 0 {name=M6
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
C {lab_pin.sym} 20 -80 0 1 {name=l6t lab=NBL}
C {lab_pin.sym} -20 -50 0 0 {name=l6g lab=BLB}
C {lab_pin.sym} 20 -20 0 1 {name=l6b lab=XBL}
C {lab_pin.sym} 20 -50 0 1 {name=l6k lab=VSS}
T {NAND stack, minimum width, so BLB sees little gate} 60 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 50 0 0 {name=M7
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
C {lab_pin.sym} 20 20 0 1 {name=l7t lab=XBL}
C {lab_pin.sym} -20 50 0 0 {name=l7g lab=HOLD}
C {lab_pin.sym} 20 80 0 1 {name=l7b lab=VSS}
C {lab_pin.sym} 20 50 0 1 {name=l7k lab=VSS}
T {as M6} 60 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 150 0 0 {name=M8
W=1.68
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
C {lab_pin.sym} 20 120 0 1 {name=l8t lab=VDD}
C {lab_pin.sym} -20 150 0 0 {name=l8g lab=NBL}
C {lab_pin.sym} 20 180 0 1 {name=l8b lab=GBL}
C {lab_pin.sym} 20 150 0 1 {name=l8k lab=VDD}
T {inverter to the BL pull-down, 1.68/0.25: off and at L 0.25 while HOLD is low, so it leaks 0.1 nA at ff} 60 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=M9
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
C {lab_pin.sym} 20 220 0 1 {name=l9t lab=GBL}
C {lab_pin.sym} -20 250 0 0 {name=l9g lab=NBL}
C {lab_pin.sym} 20 280 0 1 {name=l9b lab=VSS}
C {lab_pin.sym} 20 250 0 1 {name=l9k lab=VSS}
T {as M8, holds the pull-down gate at ground outside a park} 60 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 350 0 0 {name=M10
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 320 0 1 {name=l10t lab=BL}
C {lab_pin.sym} -20 350 0 0 {name=l10g lab=GBL}
C {lab_pin.sym} 20 380 0 1 {name=l10b lab=VSS}
C {lab_pin.sym} 20 350 0 1 {name=l10k lab=VSS}
T {BL pull-down, 4/0.15 with full gate drive: sinks the charge of a flipping cell, so a parked low line peaks near 35 mV at ff during a landing} 60 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -250 0 0 {name=M11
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
C {lab_pin.sym} 1420 -280 0 1 {name=l11t lab=VDD}
C {lab_pin.sym} 1380 -250 0 0 {name=l11g lab=HOLD}
C {lab_pin.sym} 1420 -220 0 1 {name=l11b lab=NBLB}
C {lab_pin.sym} 1420 -250 0 1 {name=l11k lab=VDD}
T {as M4} 1460 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -150 0 0 {name=M12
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
C {lab_pin.sym} 1420 -180 0 1 {name=l12t lab=VDD}
C {lab_pin.sym} 1380 -150 0 0 {name=l12g lab=BL}
C {lab_pin.sym} 1420 -120 0 1 {name=l12b lab=NBLB}
C {lab_pin.sym} 1420 -150 0 1 {name=l12k lab=VDD}
T {as M5} 1460 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -50 0 0 {name=M13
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
C {lab_pin.sym} 1420 -80 0 1 {name=l13t lab=NBLB}
C {lab_pin.sym} 1380 -50 0 0 {name=l13g lab=BL}
C {lab_pin.sym} 1420 -20 0 1 {name=l13b lab=XBLB}
C {lab_pin.sym} 1420 -50 0 1 {name=l13k lab=VSS}
T {as M6} 1460 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 50 0 0 {name=M14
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
C {lab_pin.sym} 1420 20 0 1 {name=l14t lab=XBLB}
C {lab_pin.sym} 1380 50 0 0 {name=l14g lab=HOLD}
C {lab_pin.sym} 1420 80 0 1 {name=l14b lab=VSS}
C {lab_pin.sym} 1420 50 0 1 {name=l14k lab=VSS}
T {as M6} 1460 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 150 0 0 {name=M15
W=1.68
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
C {lab_pin.sym} 1420 120 0 1 {name=l15t lab=VDD}
C {lab_pin.sym} 1380 150 0 0 {name=l15g lab=NBLB}
C {lab_pin.sym} 1420 180 0 1 {name=l15b lab=GBLB}
C {lab_pin.sym} 1420 150 0 1 {name=l15k lab=VDD}
T {as M8} 1460 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 250 0 0 {name=M16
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
C {lab_pin.sym} 1420 220 0 1 {name=l16t lab=GBLB}
C {lab_pin.sym} 1380 250 0 0 {name=l16g lab=NBLB}
C {lab_pin.sym} 1420 280 0 1 {name=l16b lab=VSS}
C {lab_pin.sym} 1420 250 0 1 {name=l16k lab=VSS}
T {as M9} 1460 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 350 0 0 {name=M17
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1420 320 0 1 {name=l17t lab=BLB}
C {lab_pin.sym} 1380 350 0 0 {name=l17g lab=GBLB}
C {lab_pin.sym} 1420 380 0 1 {name=l17b lab=VSS}
C {lab_pin.sym} 1420 350 0 1 {name=l17k lab=VSS}
T {BLB pull-down, as M10} 1460 330 0 0 0.2 0.2 {}
