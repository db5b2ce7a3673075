v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 -60 80 60 80 {}
L 4 -60 -80 -60 80 {}
L 4 60 -80 60 80 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=A0 dir=in}
L 4 -80 -20 -60 -20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=A1 dir=in}
L 4 -80 20 -60 20 {}
B 5 77.5 -62.5 82.5 -57.5 {name=Y0 dir=out}
L 4 60 -60 80 -60 {}
B 5 77.5 -22.5 82.5 -17.5 {name=Y1 dir=out}
L 4 60 -20 80 -20 {}
B 5 77.5 17.5 82.5 22.5 {name=Y2 dir=out}
L 4 60 20 80 20 {}
B 5 77.5 57.5 82.5 62.5 {name=Y3 dir=out}
L 4 60 60 80 60 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
L 4 0 -100 0 -80 {}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
L 4 0 80 0 100 {}
T {@symname} -45 -10 0 0 0.25 0.25 {}
T {@name} -55 -100 0 0 0.2 0.2 {}
T {A0} -55 -26 0 0 0.15 0.15 {}
T {A1} -55 14 0 0 0.15 0.15 {}
T {Y0} 35 -66 0 0 0.15 0.15 {}
T {Y1} 35 -26 0 0 0.15 0.15 {}
T {Y2} 35 14 0 0 0.15 0.15 {}
T {Y3} 35 54 0 0 0.15 0.15 {}
