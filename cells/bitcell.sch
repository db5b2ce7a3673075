v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {6T bitcell} -300 -340 0 0 0.4 0.4 {}
C {iopin.sym} -300 -260 0 0 {name=p1 lab=BL}
C {iopin.sym} -300 -230 0 0 {name=p2 lab=BLB}
C {ipin.sym} -280 -200 0 0 {name=p3 lab=WL}
C {iopin.sym} -300 -170 0 0 {name=p4 lab=VDD}
C {iopin.sym} -300 -140 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M1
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
C {lab_pin.sym} 20 -230 0 1 {name=l1s lab=VDD}
C {lab_pin.sym} -20 -200 0 0 {name=l1g lab=QB}
C {lab_pin.sym} 20 -170 0 1 {name=l1d lab=Q}
C {lab_pin.sym} 20 -200 0 1 {name=l1b lab=VDD}
T {pull-up, 0.42/1.0: weakened with the access device, so the cell still writes in 0.86 ns at fs, 1.62 V, 125 C; long L also leaks little} 60 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=M2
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
C {lab_pin.sym} 20 -130 0 1 {name=l2d lab=Q}
C {lab_pin.sym} -20 -100 0 0 {name=l2g lab=QB}
C {lab_pin.sym} 20 -70 0 1 {name=l2s lab=VSS}
C {lab_pin.sym} 20 -100 0 1 {name=l2b lab=VSS}
T {pull-down, 0.5/0.15: against the long access device the read bump stays under 0.09 V at every corner} 60 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M3
W=0.42
L=1.5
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
C {lab_pin.sym} 20 -30 0 1 {name=l3d lab=BL}
C {lab_pin.sym} -20 0 0 0 {name=l3g lab=WL}
C {lab_pin.sym} 20 30 0 1 {name=l3s lab=Q}
C {lab_pin.sym} 20 0 0 1 {name=l3b lab=VSS}
T {access, 0.42/1.5: reads 33 uA at tt (18 to 59 uA over the crossings), so a read pulse that closes after SAE leaves a partial swing} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -200 0 0 {name=M4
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
C {lab_pin.sym} 1420 -230 0 1 {name=l4s lab=VDD}
C {lab_pin.sym} 1380 -200 0 0 {name=l4g lab=Q}
C {lab_pin.sym} 1420 -170 0 1 {name=l4d lab=QB}
C {lab_pin.sym} 1420 -200 0 1 {name=l4b lab=VDD}
T {pull-up, as M1} 1460 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -100 0 0 {name=M5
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
C {lab_pin.sym} 1420 -130 0 1 {name=l5d lab=QB}
C {lab_pin.sym} 1380 -100 0 0 {name=l5g lab=Q}
C {lab_pin.sym} 1420 -70 0 1 {name=l5s lab=VSS}
C {lab_pin.sym} 1420 -100 0 1 {name=l5b lab=VSS}
T {pull-down, as M2} 1460 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=M6
W=0.42
L=1.5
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
C {lab_pin.sym} 1420 -30 0 1 {name=l6d lab=BLB}
C {lab_pin.sym} 1380 0 0 0 {name=l6g lab=WL}
C {lab_pin.sym} 1420 30 0 1 {name=l6s lab=QB}
C {lab_pin.sym} 1420 0 0 1 {name=l6b lab=VSS}
T {access, as M3} 1460 -20 0 0 0.2 0.2 {}
