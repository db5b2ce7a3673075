noaburst write driver: load on the data lines while off, and idle leakage

vdd vdd 0 {vdd}

* The drivers have their own supply, so their idle current is read there.
vdriver vdd_driver 0 {vdd}

* driver off, D high, data lines probed at VDD and at ground
vd d_src 0 {vdd}
vwde wde_src 0 0
xbd d_src 0 0 vdd vdd d sky130_fd_sc_hd__buf_2
xbwde wde_src 0 0 vdd vdd wde sky130_fd_sc_hd__buf_2
xhigh d wde dl_high dlb_high vdd_driver 0 wdriver
xlow d wde dl_low dlb_low vdd_driver 0 wdriver
vdl_high dl_high 0 dc {vdd} ac 1
vdlb_high dlb_high 0 dc {vdd}
vdl_low dl_low 0 dc 0 ac 1
vdlb_low dlb_low 0 dc 0

.control
save i(vdriver) i(vdl_high) i(vdl_low)

* idle current of the two drivers
op
let driver_idle_na = -i(vdriver)/2*1e9
print driver_idle_na

* DL capacitance from the charging current at 1 MHz
ac lin 1 1meg 1meg
let dl_high_ff = abs(imag(i(vdl_high)))/(2*pi*1e6)*1e15
let dl_low_ff = abs(imag(i(vdl_low)))/(2*pi*1e6)*1e15
print dl_high_ff dl_low_ff
.endc
.end
