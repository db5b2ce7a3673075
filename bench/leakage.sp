noaburst array standby leakage

.include ../spice/array.sp
.include ../spice/slice.sp
.include ../spice/decoder.sp

* supplies: the array on its own source, the periphery on another
varray varray 0 {vdd}
vperiphery vperiphery 0 {vdd}
vhost vhost 0 {vdd}

* standby levels: no precharge, keepers on, nothing parked, no word line
vhigh high_source 0 {vdd}
vlow low_source 0 0
xbuffer_high high_source 0 0 vhost vhost high sky130_fd_sc_hd__buf_2
xbuffer_low low_source 0 0 vhost vhost low sky130_fd_sc_hd__buf_2

* array, its periphery and the idle decoder
xarray bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 varray 0 array
xdecoder low low low low low wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11
+ wl12 wl13 wl14 wl15 vperiphery 0 decoder
xslice0 bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 high low low low low low low low low
+ low low low low high low low low q0 vperiphery 0 slice
xslice1 bl4 bl5 bl6 bl7 blb4 blb5 blb6 blb7 high low low low low low low low low
+ low low low low high low low low q1 vperiphery 0 slice
xslice2 bl8 bl9 bl10 bl11 blb8 blb9 blb10 blb11 high low low low low low low low low
+ low low low low high low low low q2 vperiphery 0 slice
xslice3 bl12 bl13 bl14 bl15 blb12 blb13 blb14 blb15 high low low low low low low low low
+ low low low low high low low low q3 vperiphery 0 slice
cq0 q0 0 2f
cq1 q1 0 2f
cq2 q2 0 2f
cq3 q3 0 2f

.include ../tests/cases/leakage.sp

* settle, then average the array's supply current over the last 20 ns
.tran 0.5n 200n
.control
save varray#branch
run
meas tran array_current avg i(varray) from=180n to=200n
let array_ua = -1e6*array_current
echo array_ua = $&array_ua
.endc
.end
