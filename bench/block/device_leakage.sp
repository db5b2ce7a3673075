pfet_01v8 and nfet_01v8 off-state leakage against gate length
* every device 1 um wide; the drain sits at the full supply or at 0.3 V

* pfet, full supply across it
vpf15 dpf15 0 0
xpf15 dpf15 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
vpf18 dpf18 0 0
xpf18 dpf18 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 as=0.29 ad=0.29 ps=2.58 pd=2.58
vpf25 dpf25 0 0
xpf25 dpf25 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 as=0.29 ad=0.29 ps=2.58 pd=2.58
vpf35 dpf35 0 0
xpf35 dpf35 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58

* pfet on a held low bitline, 0.3 V below the supply
vph15 dph15 0 {vdd-0.3}
xph15 dph15 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
vph18 dph18 0 {vdd-0.3}
xph18 dph18 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 as=0.29 ad=0.29 ps=2.58 pd=2.58
vph25 dph25 0 {vdd-0.3}
xph25 dph25 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 as=0.29 ad=0.29 ps=2.58 pd=2.58
vph35 dph35 0 {vdd-0.3}
xph35 dph35 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58

* nfet, full supply across it
vnf15 dnf15 0 {vdd}
xnf15 dnf15 0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
vnf18 dnf18 0 {vdd}
xnf18 dnf18 0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.18 as=0.29 ad=0.29 ps=2.58 pd=2.58
vnf25 dnf25 0 {vdd}
xnf25 dnf25 0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.25 as=0.29 ad=0.29 ps=2.58 pd=2.58

vdd vdd 0 {vdd}

.control
op
let p_full_l015_na = 1e9*i(vpf15)
let p_full_l018_na = 1e9*i(vpf18)
let p_full_l025_na = 1e9*i(vpf25)
let p_full_l035_na = 1e9*i(vpf35)
let p_held_l015_na = 1e9*i(vph15)
let p_held_l018_na = 1e9*i(vph18)
let p_held_l025_na = 1e9*i(vph25)
let p_held_l035_na = 1e9*i(vph35)
let n_full_l015_na = -1e9*i(vnf15)
let n_full_l018_na = -1e9*i(vnf18)
let n_full_l025_na = -1e9*i(vnf25)
print p_full_l015_na p_full_l018_na p_full_l025_na p_full_l035_na
print p_held_l015_na p_held_l018_na p_held_l025_na p_held_l035_na
print n_full_l015_na n_full_l018_na n_full_l025_na
.endc
.end
