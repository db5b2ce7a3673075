noaburst sense-enable delay chain: SAE for every trim code, and WLOFF

vdd vdd 0 {vdd}

* START pulses every 4 ns, TRIM steps through codes 0 to 7 while START is low
vstart start_src 0 pulse(0 {vdd} 1n 0.1n 0.1n 2.4n 4n)
vtrim0 trim0_src 0 pwl(0 0 4.2n 0 4.3n {vdd} 8.2n {vdd} 8.3n 0 12.2n 0 12.3n {vdd} 16.2n {vdd} 16.3n 0
+ 20.2n 0 20.3n {vdd} 24.2n {vdd} 24.3n 0 28.2n 0 28.3n {vdd})
vtrim1 trim1_src 0 pwl(0 0 8.2n 0 8.3n {vdd} 16.2n {vdd} 16.3n 0 24.2n 0 24.3n {vdd})
vtrim2 trim2_src 0 pwl(0 0 16.2n 0 16.3n {vdd})

* drivers: START comes from an and3_2 in the timing block
xbstart start_src 0 0 vdd vdd start sky130_fd_sc_hd__buf_2
xbtrim0 trim0_src 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_2
xbtrim1 trim1_src 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_2
xbtrim2 trim2_src 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_2

xchain start start trim0 trim1 trim2 sae wloff vdd 0 delaychain

* loads: the timing block's gates on each output
xsaesel sae 0 0 0 0 vdd vdd saesel_out sky130_fd_sc_hd__and3b_1
xsaeor sae 0 0 0 0 vdd vdd saeor_out sky130_fd_sc_hd__a21o_1
xwlen wloff 0 0 0 0 vdd vdd wlen_out sky130_fd_sc_hd__and3b_2
xwde wloff 0 0 0 0 vdd vdd wde_out sky130_fd_sc_hd__and3b_2

.control
save vdd start sae wloff
tran 2p 33n

let half = v(vdd)[0]/2

* rising edges, one START pulse per code
meas tran t_sae0 trig v(start) val=$&half rise=1 targ v(sae) val=$&half rise=1
meas tran t_sae1 trig v(start) val=$&half rise=2 targ v(sae) val=$&half rise=2
meas tran t_sae2 trig v(start) val=$&half rise=3 targ v(sae) val=$&half rise=3
meas tran t_sae3 trig v(start) val=$&half rise=4 targ v(sae) val=$&half rise=4
meas tran t_sae4 trig v(start) val=$&half rise=5 targ v(sae) val=$&half rise=5
meas tran t_sae5 trig v(start) val=$&half rise=6 targ v(sae) val=$&half rise=6
meas tran t_sae6 trig v(start) val=$&half rise=7 targ v(sae) val=$&half rise=7
meas tran t_sae7 trig v(start) val=$&half rise=8 targ v(sae) val=$&half rise=8
meas tran t_wloff0 trig v(start) val=$&half rise=1 targ v(wloff) val=$&half rise=1
meas tran t_wloff7 trig v(start) val=$&half rise=8 targ v(wloff) val=$&half rise=8

* falling edges after the last pulse
meas tran t_saefall trig v(start) val=$&half fall=8 targ v(sae) val=$&half fall=8
meas tran t_wlofffall trig v(start) val=$&half fall=8 targ v(wloff) val=$&half fall=8

let sae_code0_ns = 1e9*t_sae0
let sae_code1_ns = 1e9*t_sae1
let sae_code2_ns = 1e9*t_sae2
let sae_code3_ns = 1e9*t_sae3
let sae_code4_ns = 1e9*t_sae4
let sae_code5_ns = 1e9*t_sae5
let sae_code6_ns = 1e9*t_sae6
let sae_code7_ns = 1e9*t_sae7
let wloff_ns = 1e9*t_wloff0
let wloff_code7_ns = 1e9*t_wloff7
let wloff_after_sae7_ns = wloff_code7_ns - sae_code7_ns
let sae_fall_ns = 1e9*t_saefall
let wloff_fall_ns = 1e9*t_wlofffall
print sae_code0_ns sae_code1_ns sae_code2_ns sae_code3_ns sae_code4_ns sae_code5_ns sae_code6_ns sae_code7_ns
print wloff_ns wloff_code7_ns wloff_after_sae7_ns sae_fall_ns wloff_fall_ns
.endc
.end
