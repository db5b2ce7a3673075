v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bitline precharge and equaliser} -300 -300 0 0 0.4 0.4 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=BL}
C {iopin.sym} -300 -170 0 0 {name=p2 lab=BLB}
C {ipin.sym} -280 -140 0 0 {name=p3 lab=PCB}
C {iopin.sym} -300 -110 0 0 {name=p4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=M1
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
C {lab_pin.sym} 20 -130 0 1 {name=l1t lab=VDD}
C {lab_pin.sym} -20 -100 0 0 {name=l1g lab=PCB}
C {lab_pin.sym} 20 -70 0 1 {name=l1b lab=BL}
C {lab_pin.sym} 20 -100 0 1 {name=l1k lab=VDD}
T {pull-up, 1.0/0.25: restores a written pair within the window at ss; wider kicked BL 0.1 V above VDD as PCB rose} 60 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M2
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
C {lab_pin.sym} 20 -30 0 1 {name=l2t lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2g lab=PCB}
C {lab_pin.sym} 20 30 0 1 {name=l2b lab=BLB}
C {lab_pin.sym} 20 0 0 1 {name=l2k lab=VDD}
T {pull-up, as M1, so both lines see equal load} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=M3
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
C {lab_pin.sym} 20 70 0 1 {name=l3t lab=BL}
C {lab_pin.sym} -20 100 0 0 {name=l3g lab=PCB}
C {lab_pin.sym} 20 130 0 1 {name=l3b lab=BLB}
C {lab_pin.sym} 20 100 0 1 {name=l3k lab=VDD}
T {equaliser, 0.42/0.25: L 0.25 leaks 0.04 nA at ff, 125 C, against 220 nA at L 0.15} 60 80 0 0 0.2 0.2 {}
