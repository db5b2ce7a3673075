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
B 5 -82.5 -62.5 -77.5 -57.5 {name=START dir=in}
L 4 -80 -60 -60 -60 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=STARTW dir=in}
L 4 -80 -30 -60 -30 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=TRIM0 dir=in}
L 4 -80 0 -60 0 {}
B 5 -82.5 27.5 -77.5 32.5 {name=TRIM1 dir=in}
L 4 -80 30 -60 30 {}
B 5 -82.5 57.5 -77.5 62.5 {name=TRIM2 dir=in}
L 4 -80 60 -60 60 {}
B 5 77.5 -42.5 82.5 -37.5 {name=SAE dir=out}
L 4 60 -40 80 -40 {}
B 5 77.5 37.5 82.5 42.5 {name=WLOFF dir=out}
L 4 60 40 80 40 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
L 4 0 -100 0 -80 {}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
L 4 0 80 0 100 {}
T {@symname} -40 -10 0 0 0.25 0.25 {}
T {@name} -55 -100 0 0 0.2 0.2 {}
T {START} -55 -66 0 0 0.15 0.15 {}
T {TRIM0} -55 -6 0 0 0.15 0.15 {}
T {TRIM1} -55 24 0 0 0.15 0.15 {}
T {TRIM2} -55 54 0 0 0.15 0.15 {}
T {SAE} 30 -46 0 0 0.15 0.15 {}
T {WLOFF} 20 34 0 0 0.15 0.15 {}
