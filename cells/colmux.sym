v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -180 80 -180 {}
L 4 -80 180 80 180 {}
L 4 -80 -180 -80 180 {}
L 4 80 -180 80 180 {}
B 5 -102.5 -162.5 -97.5 -157.5 {name=BL0 dir=inout}
L 4 -100 -160 -80 -160 {}
B 5 -102.5 -142.5 -97.5 -137.5 {name=BL1 dir=inout}
L 4 -100 -140 -80 -140 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=BL2 dir=inout}
L 4 -100 -120 -80 -120 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=BL3 dir=inout}
L 4 -100 -100 -80 -100 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=BLB0 dir=inout}
L 4 -100 -70 -80 -70 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=BLB1 dir=inout}
L 4 -100 -50 -80 -50 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=BLB2 dir=inout}
L 4 -100 -30 -80 -30 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=BLB3 dir=inout}
L 4 -100 -10 -80 -10 {}
B 5 -102.5 27.5 -97.5 32.5 {name=SEL0 dir=in}
L 4 -100 30 -80 30 {}
B 5 -102.5 47.5 -97.5 52.5 {name=SEL1 dir=in}
L 4 -100 50 -80 50 {}
B 5 -102.5 67.5 -97.5 72.5 {name=SEL2 dir=in}
L 4 -100 70 -80 70 {}
B 5 -102.5 87.5 -97.5 92.5 {name=SEL3 dir=in}
L 4 -100 90 -80 90 {}
B 5 -102.5 137.5 -97.5 142.5 {name=DLEQB dir=in}
L 4 -100 140 -80 140 {}
B 5 97.5 -42.5 102.5 -37.5 {name=DL dir=inout}
L 4 80 -40 100 -40 {}
B 5 97.5 37.5 102.5 42.5 {name=DLB dir=inout}
L 4 80 40 100 40 {}
B 5 -2.5 -202.5 2.5 -197.5 {name=VDD dir=inout}
L 4 0 -200 0 -180 {}
B 5 -2.5 197.5 2.5 202.5 {name=VSS dir=inout}
L 4 0 180 0 200 {}
T {@symname} -30 -10 0 0 0.25 0.25 {}
T {@name} -75 -200 0 0 0.2 0.2 {}
T {BL0} -75 -166 0 0 0.15 0.15 {}
T {BL1} -75 -146 0 0 0.15 0.15 {}
T {BL2} -75 -126 0 0 0.15 0.15 {}
T {BL3} -75 -106 0 0 0.15 0.15 {}
T {BLB0} -75 -76 0 0 0.15 0.15 {}
T {BLB1} -75 -56 0 0 0.15 0.15 {}
T {BLB2} -75 -36 0 0 0.15 0.15 {}
T {BLB3} -75 -16 0 0 0.15 0.15 {}
T {SEL0} -75 24 0 0 0.15 0.15 {}
T {SEL1} -75 44 0 0 0.15 0.15 {}
T {SEL2} -75 64 0 0 0.15 0.15 {}
T {SEL3} -75 84 0 0 0.15 0.15 {}
T {DLEQB} -75 134 0 0 0.15 0.15 {}
T {DL} 55 -46 0 0 0.15 0.15 {}
T {DLB} 50 34 0 0 0.15 0.15 {}
