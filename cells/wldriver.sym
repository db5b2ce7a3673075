v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 -60 60 60 60 {}
L 4 -60 -60 -60 60 {}
L 4 60 -60 60 60 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=PA dir=in}
L 4 -80 -40 -60 -40 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=PB dir=in}
L 4 -80 0 -60 0 {}
B 5 -82.5 37.5 -77.5 42.5 {name=WLEN dir=in}
L 4 -80 40 -60 40 {}
B 5 77.5 -2.5 82.5 2.5 {name=WL dir=out}
L 4 60 0 80 0 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
L 4 0 -80 0 -60 {}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
L 4 0 60 0 80 {}
T {@symname} -40 -10 0 0 0.25 0.25 {}
T {@name} -55 -80 0 0 0.2 0.2 {}
T {PA} -55 -46 0 0 0.15 0.15 {}
T {PB} -55 -6 0 0 0.15 0.15 {}
T {WLEN} -55 34 0 0 0.15 0.15 {}
T {WL} 35 -6 0 0 0.15 0.15 {}
