v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 -60 40 60 40 {}
L 4 -60 -40 -60 40 {}
L 4 60 -40 60 40 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=BL dir=inout}
L 4 -80 -20 -60 -20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=BLB dir=inout}
L 4 -80 20 -60 20 {}
B 5 77.5 -2.5 82.5 2.5 {name=PCB dir=in}
L 4 60 0 80 0 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
L 4 0 -60 0 -40 {}
T {@symname} -35 -10 0 0 0.25 0.25 {}
T {@name} -55 -60 0 0 0.2 0.2 {}
T {BL} -55 -26 0 0 0.15 0.15 {}
T {BLB} -55 14 0 0 0.15 0.15 {}
T {PCB} 30 -6 0 0 0.15 0.15 {}
