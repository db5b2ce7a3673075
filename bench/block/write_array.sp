noaburst array: standby leakage of all 256 cells

.include ../../spice/array.sp

vdd vdd 0 {vdd}

* The array returns to ground through varray, so its whole current is read there.
varray vss_array 0 0

* 0 is written to every cell at once, then the bitlines stay high and the word lines low
vbl bl_src 0 pwl(0 0 2n 0 2.1n {vdd})
vblb blb_src 0 {vdd}
vwl wl_src 0 pwl(0 0 0.5n 0 0.6n {vdd} 1.5n {vdd} 1.6n 0)
xbbl0 bl_src 0 0 vdd vdd bl0 sky130_fd_sc_hd__buf_8
xbbl1 bl_src 0 0 vdd vdd bl1 sky130_fd_sc_hd__buf_8
xbbl2 bl_src 0 0 vdd vdd bl2 sky130_fd_sc_hd__buf_8
xbbl3 bl_src 0 0 vdd vdd bl3 sky130_fd_sc_hd__buf_8
xbbl4 bl_src 0 0 vdd vdd bl4 sky130_fd_sc_hd__buf_8
xbbl5 bl_src 0 0 vdd vdd bl5 sky130_fd_sc_hd__buf_8
xbbl6 bl_src 0 0 vdd vdd bl6 sky130_fd_sc_hd__buf_8
xbbl7 bl_src 0 0 vdd vdd bl7 sky130_fd_sc_hd__buf_8
xbbl8 bl_src 0 0 vdd vdd bl8 sky130_fd_sc_hd__buf_8
xbbl9 bl_src 0 0 vdd vdd bl9 sky130_fd_sc_hd__buf_8
xbbl10 bl_src 0 0 vdd vdd bl10 sky130_fd_sc_hd__buf_8
xbbl11 bl_src 0 0 vdd vdd bl11 sky130_fd_sc_hd__buf_8
xbbl12 bl_src 0 0 vdd vdd bl12 sky130_fd_sc_hd__buf_8
xbbl13 bl_src 0 0 vdd vdd bl13 sky130_fd_sc_hd__buf_8
xbbl14 bl_src 0 0 vdd vdd bl14 sky130_fd_sc_hd__buf_8
xbbl15 bl_src 0 0 vdd vdd bl15 sky130_fd_sc_hd__buf_8
xbblb0 blb_src 0 0 vdd vdd blb0 sky130_fd_sc_hd__buf_8
xbblb1 blb_src 0 0 vdd vdd blb1 sky130_fd_sc_hd__buf_8
xbblb2 blb_src 0 0 vdd vdd blb2 sky130_fd_sc_hd__buf_8
xbblb3 blb_src 0 0 vdd vdd blb3 sky130_fd_sc_hd__buf_8
xbblb4 blb_src 0 0 vdd vdd blb4 sky130_fd_sc_hd__buf_8
xbblb5 blb_src 0 0 vdd vdd blb5 sky130_fd_sc_hd__buf_8
xbblb6 blb_src 0 0 vdd vdd blb6 sky130_fd_sc_hd__buf_8
xbblb7 blb_src 0 0 vdd vdd blb7 sky130_fd_sc_hd__buf_8
xbblb8 blb_src 0 0 vdd vdd blb8 sky130_fd_sc_hd__buf_8
xbblb9 blb_src 0 0 vdd vdd blb9 sky130_fd_sc_hd__buf_8
xbblb10 blb_src 0 0 vdd vdd blb10 sky130_fd_sc_hd__buf_8
xbblb11 blb_src 0 0 vdd vdd blb11 sky130_fd_sc_hd__buf_8
xbblb12 blb_src 0 0 vdd vdd blb12 sky130_fd_sc_hd__buf_8
xbblb13 blb_src 0 0 vdd vdd blb13 sky130_fd_sc_hd__buf_8
xbblb14 blb_src 0 0 vdd vdd blb14 sky130_fd_sc_hd__buf_8
xbblb15 blb_src 0 0 vdd vdd blb15 sky130_fd_sc_hd__buf_8
xbwl wl_src 0 0 vdd vdd wl sky130_fd_sc_hd__buf_8

xarray bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl vdd vss_array array

.control
save v(vdd) v(xarray.xr5c3.q) v(xarray.xr15c15.q) i(varray)
tran 5p 20n 0 100p
let half = v(vdd)[0]/2

* current once the lines have settled
meas tran array_idle avg i(varray) from=15n to=20n
meas tran q_r5c3 find v(xarray.xr5c3.q) at=20n
meas tran q_r15c15 find v(xarray.xr15c15.q) at=20n

let array_leakage_na = array_idle*1e9
let cell_leakage_na = array_leakage_na/256
let stored = (q_r5c3 lt half) * (q_r15c15 lt half)
print array_leakage_na cell_leakage_na stored
.endc
.end
