noaburst row decoder: word-line timing and one line up

.include ../../spice/decoder.sp
.include ../../spice/array.sp
.include ../../build/cells/precharge.spice

vdd vdd 0 {vdd}

* row address and word-line enable, through kit buffers
* WLEN gets a buf_4, about as strong as the timing block's and4b_4.
vra0 ra0_src 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 10n 0 10.1n {vdd} 12n {vdd} 12.1n 0)
vra1 ra1_src 0 pwl(0 0 5n 0 5.1n {vdd} 12n {vdd} 12.1n 0)
vra2 ra2_src 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 10n 0 10.1n {vdd} 12n {vdd} 12.1n 0)
vra3 ra3_src 0 pwl(0 0 5n 0 5.1n {vdd} 12n {vdd} 12.1n 0)
vwlen wlen_src 0 pwl(0 0 2n 0 2.1n {vdd} 3.3n {vdd} 3.4n 0 7n 0 7.1n {vdd} 8.3n {vdd} 8.4n 0
+ 15n 0 15.1n {vdd} 16.3n {vdd} 16.4n 0)
xbra0 ra0_src 0 0 vdd vdd ra0 sky130_fd_sc_hd__buf_2
xbra1 ra1_src 0 0 vdd vdd ra1 sky130_fd_sc_hd__buf_2
xbra2 ra2_src 0 0 vdd vdd ra2 sky130_fd_sc_hd__buf_2
xbra3 ra3_src 0 0 vdd vdd ra3 sky130_fd_sc_hd__buf_2
xbwlen wlen_src 0 0 vdd vdd wlen sky130_fd_sc_hd__buf_4

* WLEN wire along the decoder, 16 x 1.7 um = 27.2 um
cwlen wlen 0 4.1f

xdec ra0 ra1 ra2 ra3 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 decoder

* cell array, its bitlines held high by the precharge
xarray bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 array
vpcb pcb_src 0 0
xbpcb pcb_src 0 0 vdd vdd pcb sky130_fd_sc_hd__buf_2
xpc0 bl0 blb0 pcb vdd precharge
xpc1 bl1 blb1 pcb vdd precharge
xpc2 bl2 blb2 pcb vdd precharge
xpc3 bl3 blb3 pcb vdd precharge
xpc4 bl4 blb4 pcb vdd precharge
xpc5 bl5 blb5 pcb vdd precharge
xpc6 bl6 blb6 pcb vdd precharge
xpc7 bl7 blb7 pcb vdd precharge
xpc8 bl8 blb8 pcb vdd precharge
xpc9 bl9 blb9 pcb vdd precharge
xpc10 bl10 blb10 pcb vdd precharge
xpc11 bl11 blb11 pcb vdd precharge
xpc12 bl12 blb12 pcb vdd precharge
xpc13 bl13 blb13 pcb vdd precharge
xpc14 bl14 blb14 pcb vdd precharge
xpc15 bl15 blb15 pcb vdd precharge

* periphery part of each bitline, 15 um
cbl0 bl0 0 2.3f
cbl1 bl1 0 2.3f
cbl2 bl2 0 2.3f
cbl3 bl3 0 2.3f
cbl4 bl4 0 2.3f
cbl5 bl5 0 2.3f
cbl6 bl6 0 2.3f
cbl7 bl7 0 2.3f
cbl8 bl8 0 2.3f
cbl9 bl9 0 2.3f
cbl10 bl10 0 2.3f
cbl11 bl11 0 2.3f
cbl12 bl12 0 2.3f
cbl13 bl13 0 2.3f
cbl14 bl14 0 2.3f
cbl15 bl15 0 2.3f
cblb0 blb0 0 2.3f
cblb1 blb1 0 2.3f
cblb2 blb2 0 2.3f
cblb3 blb3 0 2.3f
cblb4 blb4 0 2.3f
cblb5 blb5 0 2.3f
cblb6 blb6 0 2.3f
cblb7 blb7 0 2.3f
cblb8 blb8 0 2.3f
cblb9 blb9 0 2.3f
cblb10 blb10 0 2.3f
cblb11 blb11 0 2.3f
cblb12 blb12 0 2.3f
cblb13 blb13 0 2.3f
cblb14 blb14 0 2.3f
cblb15 blb15 0 2.3f

.control
save v(vdd) v(wlen) v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)
tran 5p 18n
let half = v(vdd)[0]/2
let low = 0.1*v(vdd)[0]
let high = 0.9*v(vdd)[0]

* delay and slew of the selected lines
meas tran rise5 trig v(wlen) val=$&half rise=1 targ v(wl5) val=$&half rise=1
meas tran fall5 trig v(wlen) val=$&half fall=1 targ v(wl5) val=$&half fall=1
meas tran slew5 trig v(wl5) val=$&low rise=1 targ v(wl5) val=$&high rise=1
meas tran width5 trig v(wl5) val=$&half rise=1 targ v(wl5) val=$&half fall=1
meas tran rise10 trig v(wlen) val=$&half rise=2 targ v(wl10) val=$&half rise=1
meas tran rise0 trig v(wlen) val=$&half rise=3 targ v(wl0) val=$&half rise=1
let wl_rise_ns = rise5*1e9
let wl_fall_ns = fall5*1e9
let wl_slew_ns = slew5*1e9
let wl_width_ns = width5*1e9
let wl10_rise_ns = rise10*1e9
let wl0_rise_ns = rise0*1e9
print wl_rise_ns wl_fall_ns wl_slew_ns wl_width_ns wl10_rise_ns wl0_rise_ns

* Resample on a 5 ps grid, so that a window is a slice of each vector.
linearize v(vdd) v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)

* count the lines up in each window, and find the highest unselected line
let half = v(vdd)[0]/2
let lines_row5 = 0
let lines_row10 = 0
let lines_idle = 0
let lines_row0 = 0
let other_peak = 0
foreach line 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let peak = vecmax(v(wl$line)[300,1000])
  if peak gt half
    let lines_row5 = lines_row5 + 1
  end
  if $line ne 5
    let other_peak = max(other_peak, peak)
  end
  let peak = vecmax(v(wl$line)[1300,2000])
  if peak gt half
    let lines_row10 = lines_row10 + 1
  end
  if $line ne 10
    let other_peak = max(other_peak, peak)
  end
  let peak = vecmax(v(wl$line)[2000,2900])
  if peak gt half
    let lines_idle = lines_idle + 1
  end
  let other_peak = max(other_peak, peak)
  let peak = vecmax(v(wl$line)[2900,3600])
  if peak gt half
    let lines_row0 = lines_row0 + 1
  end
  if $line ne 0
    let other_peak = max(other_peak, peak)
  end
end
let other_peak_mv = other_peak*1000
print lines_row5 lines_row10 lines_idle lines_row0 other_peak_mv
.endc
.end
