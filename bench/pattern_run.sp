* pattern run and waveform dump

.tran 0.1n {stop_time}

.control
save xdut.sae dout0 dout1 dout2 dout3
save xdut.xslice0.dl xdut.xslice0.dlb xdut.xslice1.dl xdut.xslice1.dlb
save xdut.xslice2.dl xdut.xslice2.dlb xdut.xslice3.dl xdut.xslice3.dlb
run
let sae = v(xdut.sae)
let dl0 = v(xdut.xslice0.dl)
let dlb0 = v(xdut.xslice0.dlb)
let dl1 = v(xdut.xslice1.dl)
let dlb1 = v(xdut.xslice1.dlb)
let dl2 = v(xdut.xslice2.dl)
let dlb2 = v(xdut.xslice2.dlb)
let dl3 = v(xdut.xslice3.dl)
let dlb3 = v(xdut.xslice3.dlb)
set wr_singlescale
set wr_vecnames
wrdata pattern.dat sae dl0 dlb0 dl1 dlb1 dl2 dlb2 dl3 dlb3 dout0 dout1 dout2 dout3
.endc
