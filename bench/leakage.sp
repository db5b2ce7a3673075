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
xarray cell_bl0 cell_bl1 cell_bl2 cell_bl3 cell_bl4 cell_bl5 cell_bl6 cell_bl7
+ cell_bl8 cell_bl9 cell_bl10 cell_bl11 cell_bl12 cell_bl13 cell_bl14 cell_bl15
+ cell_blb0 cell_blb1 cell_blb2 cell_blb3 cell_blb4 cell_blb5 cell_blb6 cell_blb7
+ cell_blb8 cell_blb9 cell_blb10 cell_blb11 cell_blb12 cell_blb13 cell_blb14 cell_blb15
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

* bitline ammeters between the slices and the array, positive into the cells
vsense_bl0 bl0 cell_bl0 0
vsense_blb0 blb0 cell_blb0 0
vsense_bl1 bl1 cell_bl1 0
vsense_blb1 blb1 cell_blb1 0
vsense_bl2 bl2 cell_bl2 0
vsense_blb2 blb2 cell_blb2 0
vsense_bl3 bl3 cell_bl3 0
vsense_blb3 blb3 cell_blb3 0
vsense_bl4 bl4 cell_bl4 0
vsense_blb4 blb4 cell_blb4 0
vsense_bl5 bl5 cell_bl5 0
vsense_blb5 blb5 cell_blb5 0
vsense_bl6 bl6 cell_bl6 0
vsense_blb6 blb6 cell_blb6 0
vsense_bl7 bl7 cell_bl7 0
vsense_blb7 blb7 cell_blb7 0
vsense_bl8 bl8 cell_bl8 0
vsense_blb8 blb8 cell_blb8 0
vsense_bl9 bl9 cell_bl9 0
vsense_blb9 blb9 cell_blb9 0
vsense_bl10 bl10 cell_bl10 0
vsense_blb10 blb10 cell_blb10 0
vsense_bl11 bl11 cell_bl11 0
vsense_blb11 blb11 cell_blb11 0
vsense_bl12 bl12 cell_bl12 0
vsense_blb12 blb12 cell_blb12 0
vsense_bl13 bl13 cell_bl13 0
vsense_blb13 blb13 cell_blb13 0
vsense_bl14 bl14 cell_bl14 0
vsense_blb14 blb14 cell_blb14 0
vsense_bl15 bl15 cell_bl15 0
vsense_blb15 blb15 cell_blb15 0

.include ../tests/cases/leakage.sp

* settle, then average the array's supply and bitline currents over the last 20 ns
.tran 0.5n 200n
.control
save varray#branch
save vsense_bl0#branch vsense_blb0#branch vsense_bl1#branch vsense_blb1#branch vsense_bl2#branch vsense_blb2#branch vsense_bl3#branch vsense_blb3#branch
save vsense_bl4#branch vsense_blb4#branch vsense_bl5#branch vsense_blb5#branch vsense_bl6#branch vsense_blb6#branch vsense_bl7#branch vsense_blb7#branch
save vsense_bl8#branch vsense_blb8#branch vsense_bl9#branch vsense_blb9#branch vsense_bl10#branch vsense_blb10#branch vsense_bl11#branch vsense_blb11#branch
save vsense_bl12#branch vsense_blb12#branch vsense_bl13#branch vsense_blb13#branch vsense_bl14#branch vsense_blb14#branch vsense_bl15#branch vsense_blb15#branch
run
meas tran supply_current avg i(varray) from=180n to=200n
let bitline = i(vsense_bl0) + i(vsense_blb0) + i(vsense_bl1) + i(vsense_blb1) + i(vsense_bl2) + i(vsense_blb2) + i(vsense_bl3) + i(vsense_blb3) + i(vsense_bl4) + i(vsense_blb4) + i(vsense_bl5) + i(vsense_blb5) + i(vsense_bl6) + i(vsense_blb6) + i(vsense_bl7) + i(vsense_blb7) + i(vsense_bl8) + i(vsense_blb8) + i(vsense_bl9) + i(vsense_blb9) + i(vsense_bl10) + i(vsense_blb10) + i(vsense_bl11) + i(vsense_blb11) + i(vsense_bl12) + i(vsense_blb12) + i(vsense_bl13) + i(vsense_blb13) + i(vsense_bl14) + i(vsense_blb14) + i(vsense_bl15) + i(vsense_blb15)
meas tran bitline_current avg bitline from=180n to=200n
let supply_ua = -1e6*supply_current
let bitline_ua = 1e6*bitline_current
let array_ua = supply_ua + bitline_ua
echo supply_ua = $&supply_ua
echo bitline_ua = $&bitline_ua
echo array_ua = $&array_ua
.endc
.end
