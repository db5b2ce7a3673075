v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Latch sense amplifier} -400 -700 0 0 0.4 0.4 {}
C {ipin.sym} -380 -560 0 0 {name=p1 lab=DL}
C {ipin.sym} -380 -530 0 0 {name=p2 lab=DLB}
C {ipin.sym} -380 -500 0 0 {name=p3 lab=SAE}
C {opin.sym} -360 -470 0 0 {name=p4 lab=Q}
C {iopin.sym} -400 -440 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 -410 0 0 {name=p6 lab=VSS}
T {input pair and tail} -20 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=MINL
W=2.4
L=0.42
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
C {lab_pin.sym} 20 -330 0 1 {name=l1d lab=DIL}
C {lab_pin.sym} -20 -300 0 0 {name=l1g lab=DL}
C {lab_pin.sym} 20 -270 0 1 {name=l1s lab=TAIL}
C {lab_pin.sym} 20 -300 0 1 {name=l1b lab=VSS}
T {input, 2.4/0.42: 1 um2 for sigma(Vth) 3.4 mV, passed 1:1 to the offset; shorter than 0.5 for 0.4 ns at ss. DL sees only this gate, so the latch is isolated from it} 60 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=MINR
W=2.4
L=0.42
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
C {lab_pin.sym} 20 -230 0 1 {name=l2d lab=DIR}
C {lab_pin.sym} -20 -200 0 0 {name=l2g lab=DLB}
C {lab_pin.sym} 20 -170 0 1 {name=l2s lab=TAIL}
C {lab_pin.sym} 20 -200 0 1 {name=l2b lab=VSS}
T {input, as MINL} 60 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MTAIL
W=2.5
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
C {lab_pin.sym} 20 -130 0 1 {name=l3d lab=TAIL}
C {lab_pin.sym} -20 -100 0 0 {name=l3g lab=SAE}
C {lab_pin.sym} 20 -70 0 1 {name=l3s lab=VSS}
C {lab_pin.sym} 20 -100 0 1 {name=l3b lab=VSS}
T {tail, 2.5/0.15: near one input's width, so the pair sets the current; wider gains little and deepens the kickback} 60 -120 0 0 0.2 0.2 {}
T {cross-coupled latch} -20 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MNL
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
C {lab_pin.sym} 20 70 0 1 {name=l4d lab=OUTL}
C {lab_pin.sym} -20 100 0 0 {name=l4g lab=OUTR}
C {lab_pin.sym} 20 130 0 1 {name=l4s lab=DIL}
C {lab_pin.sym} 20 100 0 1 {name=l4b lab=VSS}
T {latch NMOS, 4.0/0.15: 0.6 to 0.7 of its Vth mismatch reaches the input, so wide; at 2.0 the offset reached 41 mV at tt} 60 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MNR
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
C {lab_pin.sym} 20 170 0 1 {name=l5d lab=OUTR}
C {lab_pin.sym} -20 200 0 0 {name=l5g lab=OUTL}
C {lab_pin.sym} 20 230 0 1 {name=l5s lab=DIR}
C {lab_pin.sym} 20 200 0 1 {name=l5b lab=VSS}
T {latch NMOS, as MNL} 60 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MPL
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
C {lab_pin.sym} 20 270 0 1 {name=l6s lab=VDD}
C {lab_pin.sym} -20 300 0 0 {name=l6g lab=OUTR}
C {lab_pin.sym} 20 330 0 1 {name=l6d lab=OUTL}
C {lab_pin.sym} 20 300 0 1 {name=l6b lab=VDD}
T {latch PMOS, 1.0/0.15: only 0.03 to 0.08 of its Vth mismatch reaches the input, so short and small} 60 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MPR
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
C {lab_pin.sym} 20 370 0 1 {name=l7s lab=VDD}
C {lab_pin.sym} -20 400 0 0 {name=l7g lab=OUTL}
C {lab_pin.sym} 20 430 0 1 {name=l7d lab=OUTR}
C {lab_pin.sym} 20 400 0 1 {name=l7b lab=VDD}
T {latch PMOS, as MPL} 60 380 0 0 0.2 0.2 {}
T {reset while SAE is low} 1180 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -300 0 0 {name=MRSTL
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
C {lab_pin.sym} 1220 -330 0 1 {name=l8s lab=RSTV}
C {lab_pin.sym} 1180 -300 0 0 {name=l8g lab=SAE}
C {lab_pin.sym} 1220 -270 0 1 {name=l8d lab=OUTL}
C {lab_pin.sym} 1220 -300 0 1 {name=l8b lab=VDD}
T {reset, 0.42/0.15: minimum, from the limited reset rail RSTV} 1260 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=MRSTR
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
C {lab_pin.sym} 1220 -230 0 1 {name=l9s lab=RSTV}
C {lab_pin.sym} 1180 -200 0 0 {name=l9g lab=SAE}
C {lab_pin.sym} 1220 -170 0 1 {name=l9d lab=OUTR}
C {lab_pin.sym} 1220 -200 0 1 {name=l9b lab=VDD}
T {reset, as MRSTL} 1260 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -100 0 0 {name=MRSTDL
W=0.42
L=0.3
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
C {lab_pin.sym} 1220 -130 0 1 {name=l10s lab=RSTV}
C {lab_pin.sym} 1180 -100 0 0 {name=l10g lab=SAE}
C {lab_pin.sym} 1220 -70 0 1 {name=l10d lab=DIL}
C {lab_pin.sym} 1220 -100 0 1 {name=l10b lab=VDD}
T {reset of the pair's drain, 0.42/0.3: no memory of the last decision on DIL; narrow to load DIL little} 1260 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MRSTDR
W=0.42
L=0.3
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
C {lab_pin.sym} 1220 -30 0 1 {name=l11s lab=RSTV}
C {lab_pin.sym} 1180 0 0 0 {name=l11g lab=SAE}
C {lab_pin.sym} 1220 30 0 1 {name=l11d lab=DIR}
C {lab_pin.sym} 1220 0 0 1 {name=l11b lab=VDD}
T {reset of the pair's drain, as MRSTDL} 1260 -20 0 0 0.2 0.2 {}
T {buffers and output latch} 2380 -400 0 0 0.3 0.3 {}
T {The latch's inputs change their gate capacitance with its state. The buffers keep that off OUTL and OUTR, where it would
favour the previous decision.} 2380 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -300 0 0 {name=MPSETL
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
C {lab_pin.sym} 2420 -330 0 1 {name=l12s lab=VDD}
C {lab_pin.sym} 2380 -300 0 0 {name=l12g lab=OUTL}
C {lab_pin.sym} 2420 -270 0 1 {name=l12d lab=SETL}
C {lab_pin.sym} 2420 -300 0 1 {name=l12b lab=VDD}
T {OUTL buffer, 0.84/0.15: twice the NMOS, so SETL rises early in the fall of OUTL} 2460 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -200 0 0 {name=MNSETL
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
C {lab_pin.sym} 2420 -230 0 1 {name=l13d lab=SETL}
C {lab_pin.sym} 2380 -200 0 0 {name=l13g lab=OUTL}
C {lab_pin.sym} 2420 -170 0 1 {name=l13s lab=VSS}
C {lab_pin.sym} 2420 -200 0 1 {name=l13b lab=VSS}
T {OUTL buffer, minimum width: it only resets SETL} 2460 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -100 0 0 {name=MPSETR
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
C {lab_pin.sym} 2420 -130 0 1 {name=l14s lab=VDD}
C {lab_pin.sym} 2380 -100 0 0 {name=l14g lab=OUTR}
C {lab_pin.sym} 2420 -70 0 1 {name=l14d lab=SETR}
C {lab_pin.sym} 2420 -100 0 1 {name=l14b lab=VDD}
T {OUTR buffer, as MPSETL} 2460 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=MNSETR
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
C {lab_pin.sym} 2420 -30 0 1 {name=l15d lab=SETR}
C {lab_pin.sym} 2380 0 0 0 {name=l15g lab=OUTR}
C {lab_pin.sym} 2420 30 0 1 {name=l15s lab=VSS}
C {lab_pin.sym} 2420 0 0 1 {name=l15b lab=VSS}
T {OUTR buffer, as MNSETL} 2460 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 100 0 0 {name=MPQA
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
C {lab_pin.sym} 2420 70 0 1 {name=l16s lab=VDD}
C {lab_pin.sym} 2380 100 0 0 {name=l16g lab=SETR}
C {lab_pin.sym} 2420 130 0 1 {name=l16d lab=QP}
C {lab_pin.sym} 2420 100 0 1 {name=l16b lab=VDD}
T {NOR of SETR and QB, 1.0/0.15: two in series drive Q into the DOUT buf_2; sized down because every read switches it} 2460 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 200 0 0 {name=MPQB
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
C {lab_pin.sym} 2420 170 0 1 {name=l17s lab=QP}
C {lab_pin.sym} 2380 200 0 0 {name=l17g lab=QB}
C {lab_pin.sym} 2420 230 0 1 {name=l17d lab=Q}
C {lab_pin.sym} 2420 200 0 1 {name=l17b lab=VDD}
T {NOR, as MPQA} 2460 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 300 0 0 {name=MNQA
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
C {lab_pin.sym} 2420 270 0 1 {name=l18d lab=Q}
C {lab_pin.sym} 2380 300 0 0 {name=l18g lab=SETR}
C {lab_pin.sym} 2420 330 0 1 {name=l18s lab=VSS}
C {lab_pin.sym} 2420 300 0 1 {name=l18b lab=VSS}
T {NOR, 0.42/0.15: pulls Q down one gate after SETR} 2460 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 400 0 0 {name=MNQB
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
C {lab_pin.sym} 2420 370 0 1 {name=l19d lab=Q}
C {lab_pin.sym} 2380 400 0 0 {name=l19g lab=QB}
C {lab_pin.sym} 2420 430 0 1 {name=l19s lab=VSS}
C {lab_pin.sym} 2420 400 0 1 {name=l19b lab=VSS}
T {NOR, as MNQA} 2460 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3400 100 0 0 {name=MPBA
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
C {lab_pin.sym} 3420 70 0 1 {name=l20s lab=VDD}
C {lab_pin.sym} 3380 100 0 0 {name=l20g lab=SETL}
C {lab_pin.sym} 3420 130 0 1 {name=l20d lab=QBP}
C {lab_pin.sym} 3420 100 0 1 {name=l20b lab=VDD}
T {NOR of SETL and Q, as MPQA so SETL and SETR see equal load} 3460 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3400 200 0 0 {name=MPBB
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
C {lab_pin.sym} 3420 170 0 1 {name=l21s lab=QBP}
C {lab_pin.sym} 3380 200 0 0 {name=l21g lab=Q}
C {lab_pin.sym} 3420 230 0 1 {name=l21d lab=QB}
C {lab_pin.sym} 3420 200 0 1 {name=l21b lab=VDD}
T {NOR, as MPQA} 3460 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 300 0 0 {name=MNBA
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
C {lab_pin.sym} 3420 270 0 1 {name=l22d lab=QB}
C {lab_pin.sym} 3380 300 0 0 {name=l22g lab=SETL}
C {lab_pin.sym} 3420 330 0 1 {name=l22s lab=VSS}
C {lab_pin.sym} 3420 300 0 1 {name=l22b lab=VSS}
T {NOR, as MNQA} 3460 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 400 0 0 {name=MNBB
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
C {lab_pin.sym} 3420 370 0 1 {name=l23d lab=QB}
C {lab_pin.sym} 3380 400 0 0 {name=l23g lab=Q}
C {lab_pin.sym} 3420 430 0 1 {name=l23s lab=VSS}
C {lab_pin.sym} 3420 400 0 1 {name=l23b lab=VSS}
T {NOR, as MNQA} 3460 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 500 0 0 {name=MRSTS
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
C {lab_pin.sym} 1220 470 0 1 {name=l40s lab=VDD}
C {lab_pin.sym} 1180 500 0 0 {name=l40g lab=VSS}
C {lab_pin.sym} 1220 530 0 1 {name=l40d lab=RSTV}
C {lab_pin.sym} 1220 500 0 1 {name=l40b lab=VDD}
T {reset rail limiter, always on, 0.42/1.0: the four resets share it, so the pair's source rises over about 1 ns and its gate coupling leaves DL within 0.1 V of VDD; a fast reset kicked DL 0.2 V above VDD} 1260 480 0 0 0.2 0.2 {}
