* access-time stimulus and measures, typed out by tests/cases/stimulus.py

.param period=10.0000n stop_time=135.000n
vclk clk_source 0 pulse(0 {vdd} 5.0n 0.1n 0.1n 4.9000n 10.0000n)
vrst_n rst_n_source 0 pwl(0.000n {vdd*0} 7.000n {vdd*0} 7.100n {vdd*1})
ven en_source 0 pwl(0.000n {vdd*0} 17.000n {vdd*0} 17.100n {vdd*1} 107.000n {vdd*1} 107.100n {vdd*0})
vwe we_source 0 pwl(0.000n {vdd*0} 17.000n {vdd*0} 17.100n {vdd*1} 37.000n {vdd*1} 37.100n {vdd*0} 77.000n {vdd*0} 77.100n {vdd*1} 87.000n {vdd*1} 87.100n {vdd*0})
vlast last_source 0 pwl(0.000n {vdd*0} 17.000n {vdd*0} 17.100n {vdd*1} 77.000n {vdd*1} 77.100n {vdd*0} 87.000n {vdd*0} 87.100n {vdd*1} 107.000n {vdd*1} 107.100n {vdd*0})
vburst_en burst_en_source 0 pwl(0.000n {vdd*1})
vaddr0 addr0_source 0 pwl(0.000n {vdd*0} 77.000n {vdd*0} 77.100n {vdd*1} 87.000n {vdd*1} 87.100n {vdd*0})
vaddr1 addr1_source 0 pwl(0.000n {vdd*0} 27.000n {vdd*0} 27.100n {vdd*1} 37.000n {vdd*1} 37.100n {vdd*0} 47.000n {vdd*0} 47.100n {vdd*1} 57.000n {vdd*1} 57.100n {vdd*0} 67.000n {vdd*0} 67.100n {vdd*1} 77.000n {vdd*1} 77.100n {vdd*0})
vaddr2 addr2_source 0 pwl(0.000n {vdd*0} 17.000n {vdd*0} 17.100n {vdd*1} 77.000n {vdd*1} 77.100n {vdd*0} 87.000n {vdd*0} 87.100n {vdd*1} 107.000n {vdd*1} 107.100n {vdd*0})
vaddr3 addr3_source 0 pwl(0.000n {vdd*0} 17.000n {vdd*0} 17.100n {vdd*1} 27.000n {vdd*1} 27.100n {vdd*0} 37.000n {vdd*0} 37.100n {vdd*1} 47.000n {vdd*1} 47.100n {vdd*0} 57.000n {vdd*0} 57.100n {vdd*1} 67.000n {vdd*1} 67.100n {vdd*0} 77.000n {vdd*0} 77.100n {vdd*1} 107.000n {vdd*1} 107.100n {vdd*0})
vaddr4 addr4_source 0 pwl(0.000n {vdd*0} 77.000n {vdd*0} 77.100n {vdd*1} 87.000n {vdd*1} 87.100n {vdd*0})
vaddr5 addr5_source 0 pwl(0.000n {vdd*0} 27.000n {vdd*0} 27.100n {vdd*1} 37.000n {vdd*1} 37.100n {vdd*0} 47.000n {vdd*0} 47.100n {vdd*1} 57.000n {vdd*1} 57.100n {vdd*0} 67.000n {vdd*0} 67.100n {vdd*1} 77.000n {vdd*1} 77.100n {vdd*0})
vdin0 din0_source 0 pwl(0.000n {vdd*0} 27.000n {vdd*0} 27.100n {vdd*1} 37.000n {vdd*1} 37.100n {vdd*0})
vdin1 din1_source 0 pwl(0.000n {vdd*0} 27.000n {vdd*0} 27.100n {vdd*1} 37.000n {vdd*1} 37.100n {vdd*0})
vdin2 din2_source 0 pwl(0.000n {vdd*0} 27.000n {vdd*0} 27.100n {vdd*1} 37.000n {vdd*1} 37.100n {vdd*0})
vdin3 din3_source 0 pwl(0.000n {vdd*0} 27.000n {vdd*0} 27.100n {vdd*1} 37.000n {vdd*1} 37.100n {vdd*0})

.ic v(xdut.xcore.xarray.xr0c0.q)=0 v(xdut.xcore.xarray.xr0c4.qb)=0 v(xdut.xcore.xarray.xr0c8.qb)=0 v(xdut.xcore.xarray.xr0c12.qb)=0 v(xdut.xcore.xarray.xr0c1.q)=0 v(xdut.xcore.xarray.xr0c5.qb)=0 v(xdut.xcore.xarray.xr0c9.qb)=0 v(xdut.xcore.xarray.xr0c13.qb)=0 v(xdut.xcore.xarray.xr0c2.q)=0 v(xdut.xcore.xarray.xr0c6.qb)=0 v(xdut.xcore.xarray.xr0c10.qb)=0 v(xdut.xcore.xarray.xr0c14.qb)=0 v(xdut.xcore.xarray.xr0c3.q)=0 v(xdut.xcore.xarray.xr0c7.qb)=0 v(xdut.xcore.xarray.xr0c11.qb)=0 v(xdut.xcore.xarray.xr0c15.q)=0
.ic v(xdut.xcore.xarray.xr1c0.qb)=0 v(xdut.xcore.xarray.xr1c4.q)=0 v(xdut.xcore.xarray.xr1c8.qb)=0 v(xdut.xcore.xarray.xr1c12.q)=0 v(xdut.xcore.xarray.xr1c1.qb)=0 v(xdut.xcore.xarray.xr1c5.qb)=0 v(xdut.xcore.xarray.xr1c9.qb)=0 v(xdut.xcore.xarray.xr1c13.qb)=0 v(xdut.xcore.xarray.xr1c2.qb)=0 v(xdut.xcore.xarray.xr1c6.q)=0 v(xdut.xcore.xarray.xr1c10.qb)=0 v(xdut.xcore.xarray.xr1c14.q)=0 v(xdut.xcore.xarray.xr1c3.qb)=0 v(xdut.xcore.xarray.xr1c7.qb)=0 v(xdut.xcore.xarray.xr1c11.q)=0 v(xdut.xcore.xarray.xr1c15.q)=0
.ic v(xdut.xcore.xarray.xr2c0.q)=0 v(xdut.xcore.xarray.xr2c4.qb)=0 v(xdut.xcore.xarray.xr2c8.qb)=0 v(xdut.xcore.xarray.xr2c12.qb)=0 v(xdut.xcore.xarray.xr2c1.qb)=0 v(xdut.xcore.xarray.xr2c5.q)=0 v(xdut.xcore.xarray.xr2c9.q)=0 v(xdut.xcore.xarray.xr2c13.qb)=0 v(xdut.xcore.xarray.xr2c2.q)=0 v(xdut.xcore.xarray.xr2c6.q)=0 v(xdut.xcore.xarray.xr2c10.qb)=0 v(xdut.xcore.xarray.xr2c14.q)=0 v(xdut.xcore.xarray.xr2c3.q)=0 v(xdut.xcore.xarray.xr2c7.qb)=0 v(xdut.xcore.xarray.xr2c11.q)=0 v(xdut.xcore.xarray.xr2c15.q)=0
.ic v(xdut.xcore.xarray.xr3c0.qb)=0 v(xdut.xcore.xarray.xr3c4.q)=0 v(xdut.xcore.xarray.xr3c8.q)=0 v(xdut.xcore.xarray.xr3c12.q)=0 v(xdut.xcore.xarray.xr3c1.q)=0 v(xdut.xcore.xarray.xr3c5.q)=0 v(xdut.xcore.xarray.xr3c9.qb)=0 v(xdut.xcore.xarray.xr3c13.qb)=0 v(xdut.xcore.xarray.xr3c2.q)=0 v(xdut.xcore.xarray.xr3c6.qb)=0 v(xdut.xcore.xarray.xr3c10.qb)=0 v(xdut.xcore.xarray.xr3c14.qb)=0 v(xdut.xcore.xarray.xr3c3.qb)=0 v(xdut.xcore.xarray.xr3c7.q)=0 v(xdut.xcore.xarray.xr3c11.qb)=0 v(xdut.xcore.xarray.xr3c15.q)=0
.ic v(xdut.xcore.xarray.xr4c0.q)=0 v(xdut.xcore.xarray.xr4c4.q)=0 v(xdut.xcore.xarray.xr4c8.q)=0 v(xdut.xcore.xarray.xr4c12.q)=0 v(xdut.xcore.xarray.xr4c1.q)=0 v(xdut.xcore.xarray.xr4c5.qb)=0 v(xdut.xcore.xarray.xr4c9.q)=0 v(xdut.xcore.xarray.xr4c13.q)=0 v(xdut.xcore.xarray.xr4c2.qb)=0 v(xdut.xcore.xarray.xr4c6.q)=0 v(xdut.xcore.xarray.xr4c10.q)=0 v(xdut.xcore.xarray.xr4c14.q)=0 v(xdut.xcore.xarray.xr4c3.qb)=0 v(xdut.xcore.xarray.xr4c7.q)=0 v(xdut.xcore.xarray.xr4c11.q)=0 v(xdut.xcore.xarray.xr4c15.q)=0
.ic v(xdut.xcore.xarray.xr5c0.q)=0 v(xdut.xcore.xarray.xr5c4.qb)=0 v(xdut.xcore.xarray.xr5c8.qb)=0 v(xdut.xcore.xarray.xr5c12.q)=0 v(xdut.xcore.xarray.xr5c1.qb)=0 v(xdut.xcore.xarray.xr5c5.qb)=0 v(xdut.xcore.xarray.xr5c9.qb)=0 v(xdut.xcore.xarray.xr5c13.q)=0 v(xdut.xcore.xarray.xr5c2.q)=0 v(xdut.xcore.xarray.xr5c6.q)=0 v(xdut.xcore.xarray.xr5c10.q)=0 v(xdut.xcore.xarray.xr5c14.q)=0 v(xdut.xcore.xarray.xr5c3.q)=0 v(xdut.xcore.xarray.xr5c7.qb)=0 v(xdut.xcore.xarray.xr5c11.qb)=0 v(xdut.xcore.xarray.xr5c15.qb)=0
.ic v(xdut.xcore.xarray.xr6c0.q)=0 v(xdut.xcore.xarray.xr6c4.qb)=0 v(xdut.xcore.xarray.xr6c8.q)=0 v(xdut.xcore.xarray.xr6c12.qb)=0 v(xdut.xcore.xarray.xr6c1.q)=0 v(xdut.xcore.xarray.xr6c5.qb)=0 v(xdut.xcore.xarray.xr6c9.qb)=0 v(xdut.xcore.xarray.xr6c13.qb)=0 v(xdut.xcore.xarray.xr6c2.q)=0 v(xdut.xcore.xarray.xr6c6.qb)=0 v(xdut.xcore.xarray.xr6c10.qb)=0 v(xdut.xcore.xarray.xr6c14.q)=0 v(xdut.xcore.xarray.xr6c3.qb)=0 v(xdut.xcore.xarray.xr6c7.qb)=0 v(xdut.xcore.xarray.xr6c11.qb)=0 v(xdut.xcore.xarray.xr6c15.q)=0
.ic v(xdut.xcore.xarray.xr7c0.qb)=0 v(xdut.xcore.xarray.xr7c4.q)=0 v(xdut.xcore.xarray.xr7c8.q)=0 v(xdut.xcore.xarray.xr7c12.qb)=0 v(xdut.xcore.xarray.xr7c1.qb)=0 v(xdut.xcore.xarray.xr7c5.qb)=0 v(xdut.xcore.xarray.xr7c9.qb)=0 v(xdut.xcore.xarray.xr7c13.qb)=0 v(xdut.xcore.xarray.xr7c2.q)=0 v(xdut.xcore.xarray.xr7c6.q)=0 v(xdut.xcore.xarray.xr7c10.q)=0 v(xdut.xcore.xarray.xr7c14.q)=0 v(xdut.xcore.xarray.xr7c3.q)=0 v(xdut.xcore.xarray.xr7c7.qb)=0 v(xdut.xcore.xarray.xr7c11.q)=0 v(xdut.xcore.xarray.xr7c15.q)=0
.ic v(xdut.xcore.xarray.xr8c0.q)=0 v(xdut.xcore.xarray.xr8c4.qb)=0 v(xdut.xcore.xarray.xr8c8.qb)=0 v(xdut.xcore.xarray.xr8c12.qb)=0 v(xdut.xcore.xarray.xr8c1.q)=0 v(xdut.xcore.xarray.xr8c5.q)=0 v(xdut.xcore.xarray.xr8c9.q)=0 v(xdut.xcore.xarray.xr8c13.qb)=0 v(xdut.xcore.xarray.xr8c2.qb)=0 v(xdut.xcore.xarray.xr8c6.q)=0 v(xdut.xcore.xarray.xr8c10.qb)=0 v(xdut.xcore.xarray.xr8c14.qb)=0 v(xdut.xcore.xarray.xr8c3.q)=0 v(xdut.xcore.xarray.xr8c7.qb)=0 v(xdut.xcore.xarray.xr8c11.q)=0 v(xdut.xcore.xarray.xr8c15.q)=0
.ic v(xdut.xcore.xarray.xr9c0.q)=0 v(xdut.xcore.xarray.xr9c4.q)=0 v(xdut.xcore.xarray.xr9c8.q)=0 v(xdut.xcore.xarray.xr9c12.qb)=0 v(xdut.xcore.xarray.xr9c1.q)=0 v(xdut.xcore.xarray.xr9c5.qb)=0 v(xdut.xcore.xarray.xr9c9.q)=0 v(xdut.xcore.xarray.xr9c13.qb)=0 v(xdut.xcore.xarray.xr9c2.qb)=0 v(xdut.xcore.xarray.xr9c6.qb)=0 v(xdut.xcore.xarray.xr9c10.qb)=0 v(xdut.xcore.xarray.xr9c14.q)=0 v(xdut.xcore.xarray.xr9c3.qb)=0 v(xdut.xcore.xarray.xr9c7.q)=0 v(xdut.xcore.xarray.xr9c11.q)=0 v(xdut.xcore.xarray.xr9c15.qb)=0
.ic v(xdut.xcore.xarray.xr10c0.q)=0 v(xdut.xcore.xarray.xr10c4.q)=0 v(xdut.xcore.xarray.xr10c8.q)=0 v(xdut.xcore.xarray.xr10c12.q)=0 v(xdut.xcore.xarray.xr10c1.q)=0 v(xdut.xcore.xarray.xr10c5.qb)=0 v(xdut.xcore.xarray.xr10c9.q)=0 v(xdut.xcore.xarray.xr10c13.q)=0 v(xdut.xcore.xarray.xr10c2.qb)=0 v(xdut.xcore.xarray.xr10c6.qb)=0 v(xdut.xcore.xarray.xr10c10.q)=0 v(xdut.xcore.xarray.xr10c14.q)=0 v(xdut.xcore.xarray.xr10c3.q)=0 v(xdut.xcore.xarray.xr10c7.q)=0 v(xdut.xcore.xarray.xr10c11.qb)=0 v(xdut.xcore.xarray.xr10c15.qb)=0
.ic v(xdut.xcore.xarray.xr11c0.qb)=0 v(xdut.xcore.xarray.xr11c4.qb)=0 v(xdut.xcore.xarray.xr11c8.q)=0 v(xdut.xcore.xarray.xr11c12.q)=0 v(xdut.xcore.xarray.xr11c1.qb)=0 v(xdut.xcore.xarray.xr11c5.q)=0 v(xdut.xcore.xarray.xr11c9.q)=0 v(xdut.xcore.xarray.xr11c13.qb)=0 v(xdut.xcore.xarray.xr11c2.q)=0 v(xdut.xcore.xarray.xr11c6.q)=0 v(xdut.xcore.xarray.xr11c10.qb)=0 v(xdut.xcore.xarray.xr11c14.qb)=0 v(xdut.xcore.xarray.xr11c3.q)=0 v(xdut.xcore.xarray.xr11c7.qb)=0 v(xdut.xcore.xarray.xr11c11.q)=0 v(xdut.xcore.xarray.xr11c15.q)=0
.ic v(xdut.xcore.xarray.xr12c0.q)=0 v(xdut.xcore.xarray.xr12c4.q)=0 v(xdut.xcore.xarray.xr12c8.q)=0 v(xdut.xcore.xarray.xr12c12.q)=0 v(xdut.xcore.xarray.xr12c1.q)=0 v(xdut.xcore.xarray.xr12c5.q)=0 v(xdut.xcore.xarray.xr12c9.q)=0 v(xdut.xcore.xarray.xr12c13.q)=0 v(xdut.xcore.xarray.xr12c2.q)=0 v(xdut.xcore.xarray.xr12c6.qb)=0 v(xdut.xcore.xarray.xr12c10.qb)=0 v(xdut.xcore.xarray.xr12c14.q)=0 v(xdut.xcore.xarray.xr12c3.q)=0 v(xdut.xcore.xarray.xr12c7.qb)=0 v(xdut.xcore.xarray.xr12c11.qb)=0 v(xdut.xcore.xarray.xr12c15.q)=0
.ic v(xdut.xcore.xarray.xr13c0.qb)=0 v(xdut.xcore.xarray.xr13c4.q)=0 v(xdut.xcore.xarray.xr13c8.q)=0 v(xdut.xcore.xarray.xr13c12.q)=0 v(xdut.xcore.xarray.xr13c1.qb)=0 v(xdut.xcore.xarray.xr13c5.qb)=0 v(xdut.xcore.xarray.xr13c9.qb)=0 v(xdut.xcore.xarray.xr13c13.qb)=0 v(xdut.xcore.xarray.xr13c2.q)=0 v(xdut.xcore.xarray.xr13c6.q)=0 v(xdut.xcore.xarray.xr13c10.qb)=0 v(xdut.xcore.xarray.xr13c14.qb)=0 v(xdut.xcore.xarray.xr13c3.q)=0 v(xdut.xcore.xarray.xr13c7.q)=0 v(xdut.xcore.xarray.xr13c11.qb)=0 v(xdut.xcore.xarray.xr13c15.qb)=0
.ic v(xdut.xcore.xarray.xr14c0.qb)=0 v(xdut.xcore.xarray.xr14c4.q)=0 v(xdut.xcore.xarray.xr14c8.qb)=0 v(xdut.xcore.xarray.xr14c12.qb)=0 v(xdut.xcore.xarray.xr14c1.q)=0 v(xdut.xcore.xarray.xr14c5.qb)=0 v(xdut.xcore.xarray.xr14c9.q)=0 v(xdut.xcore.xarray.xr14c13.q)=0 v(xdut.xcore.xarray.xr14c2.q)=0 v(xdut.xcore.xarray.xr14c6.qb)=0 v(xdut.xcore.xarray.xr14c10.qb)=0 v(xdut.xcore.xarray.xr14c14.q)=0 v(xdut.xcore.xarray.xr14c3.q)=0 v(xdut.xcore.xarray.xr14c7.q)=0 v(xdut.xcore.xarray.xr14c11.q)=0 v(xdut.xcore.xarray.xr14c15.qb)=0
.ic v(xdut.xcore.xarray.xr15c0.q)=0 v(xdut.xcore.xarray.xr15c4.qb)=0 v(xdut.xcore.xarray.xr15c8.q)=0 v(xdut.xcore.xarray.xr15c12.qb)=0 v(xdut.xcore.xarray.xr15c1.q)=0 v(xdut.xcore.xarray.xr15c5.qb)=0 v(xdut.xcore.xarray.xr15c9.q)=0 v(xdut.xcore.xarray.xr15c13.q)=0 v(xdut.xcore.xarray.xr15c2.qb)=0 v(xdut.xcore.xarray.xr15c6.q)=0 v(xdut.xcore.xarray.xr15c10.q)=0 v(xdut.xcore.xarray.xr15c14.qb)=0 v(xdut.xcore.xarray.xr15c3.q)=0 v(xdut.xcore.xarray.xr15c7.qb)=0 v(xdut.xcore.xarray.xr15c11.q)=0 v(xdut.xcore.xarray.xr15c15.qb)=0

.tran 0.1n 135.000n
.control
save vpwr clk dout0 dout1 dout2 dout3 xdut.xcore.pcb xdut.xcore.sae xdut.xcore.wl0 xdut.xcore.wl1 xdut.xcore.wl2 xdut.xcore.wl3 xdut.xcore.wl4 xdut.xcore.wl5 xdut.xcore.wl6 xdut.xcore.wl7 xdut.xcore.wl8 xdut.xcore.wl9 xdut.xcore.wl10 xdut.xcore.wl11 xdut.xcore.wl12 xdut.xcore.wl13 xdut.xcore.wl14 xdut.xcore.wl15 xdut.xcore.sel0 xdut.xcore.sel1 xdut.xcore.sel2 xdut.xcore.sel3
run
let supply = v(vpwr)[0]
let half = supply/2
let stop = 134.800e-9
let period_s = 10.0000e-9
meas tran delay_c5_b0 trig v(clk) val=$&half rise=1 td=54.000n targ v(dout0) val=$&half cross=1 td=55.000n
meas tran delay_c5_b1 trig v(clk) val=$&half rise=1 td=54.000n targ v(dout1) val=$&half cross=1 td=55.000n
meas tran delay_c5_b2 trig v(clk) val=$&half rise=1 td=54.000n targ v(dout2) val=$&half cross=1 td=55.000n
meas tran delay_c5_b3 trig v(clk) val=$&half rise=1 td=54.000n targ v(dout3) val=$&half cross=1 td=55.000n
meas tran delay_c6_b0 trig v(clk) val=$&half rise=1 td=64.000n targ v(dout0) val=$&half cross=1 td=65.000n
meas tran delay_c6_b1 trig v(clk) val=$&half rise=1 td=64.000n targ v(dout1) val=$&half cross=1 td=65.000n
meas tran delay_c6_b2 trig v(clk) val=$&half rise=1 td=64.000n targ v(dout2) val=$&half cross=1 td=65.000n
meas tran delay_c6_b3 trig v(clk) val=$&half rise=1 td=64.000n targ v(dout3) val=$&half cross=1 td=65.000n
meas tran delay_c7_b0 trig v(clk) val=$&half rise=1 td=74.000n targ v(dout0) val=$&half cross=1 td=75.000n
meas tran delay_c7_b1 trig v(clk) val=$&half rise=1 td=74.000n targ v(dout1) val=$&half cross=1 td=75.000n
meas tran delay_c7_b2 trig v(clk) val=$&half rise=1 td=74.000n targ v(dout2) val=$&half cross=1 td=75.000n
meas tran delay_c7_b3 trig v(clk) val=$&half rise=1 td=74.000n targ v(dout3) val=$&half cross=1 td=75.000n
meas tran delay_c10_b0 trig v(clk) val=$&half rise=1 td=104.000n targ v(dout0) val=$&half cross=1 td=105.000n
meas tran delay_c10_b1 trig v(clk) val=$&half rise=1 td=104.000n targ v(dout1) val=$&half cross=1 td=105.000n
meas tran delay_c10_b2 trig v(clk) val=$&half rise=1 td=104.000n targ v(dout2) val=$&half cross=1 td=105.000n
meas tran delay_c10_b3 trig v(clk) val=$&half rise=1 td=104.000n targ v(dout3) val=$&half cross=1 td=105.000n
let tcq_ns_0 = delay_c5_b0
let tcq_ns_1 = (delay_c5_b1 gt tcq_ns_0)*delay_c5_b1 + (delay_c5_b1 le tcq_ns_0)*tcq_ns_0
let tcq_ns_2 = (delay_c5_b2 gt tcq_ns_1)*delay_c5_b2 + (delay_c5_b2 le tcq_ns_1)*tcq_ns_1
let tcq_ns_3 = (delay_c5_b3 gt tcq_ns_2)*delay_c5_b3 + (delay_c5_b3 le tcq_ns_2)*tcq_ns_2
let tcq_ns_4 = (delay_c6_b0 gt tcq_ns_3)*delay_c6_b0 + (delay_c6_b0 le tcq_ns_3)*tcq_ns_3
let tcq_ns_5 = (delay_c6_b1 gt tcq_ns_4)*delay_c6_b1 + (delay_c6_b1 le tcq_ns_4)*tcq_ns_4
let tcq_ns_6 = (delay_c6_b2 gt tcq_ns_5)*delay_c6_b2 + (delay_c6_b2 le tcq_ns_5)*tcq_ns_5
let tcq_ns_7 = (delay_c6_b3 gt tcq_ns_6)*delay_c6_b3 + (delay_c6_b3 le tcq_ns_6)*tcq_ns_6
let tcq_ns_8 = (delay_c7_b0 gt tcq_ns_7)*delay_c7_b0 + (delay_c7_b0 le tcq_ns_7)*tcq_ns_7
let tcq_ns_9 = (delay_c7_b1 gt tcq_ns_8)*delay_c7_b1 + (delay_c7_b1 le tcq_ns_8)*tcq_ns_8
let tcq_ns_10 = (delay_c7_b2 gt tcq_ns_9)*delay_c7_b2 + (delay_c7_b2 le tcq_ns_9)*tcq_ns_9
let tcq_ns_11 = (delay_c7_b3 gt tcq_ns_10)*delay_c7_b3 + (delay_c7_b3 le tcq_ns_10)*tcq_ns_10
let tcq_ns_12 = (delay_c10_b0 gt tcq_ns_11)*delay_c10_b0 + (delay_c10_b0 le tcq_ns_11)*tcq_ns_11
let tcq_ns_13 = (delay_c10_b1 gt tcq_ns_12)*delay_c10_b1 + (delay_c10_b1 le tcq_ns_12)*tcq_ns_12
let tcq_ns_14 = (delay_c10_b2 gt tcq_ns_13)*delay_c10_b2 + (delay_c10_b2 le tcq_ns_13)*tcq_ns_13
let tcq_ns_15 = (delay_c10_b3 gt tcq_ns_14)*delay_c10_b3 + (delay_c10_b3 le tcq_ns_14)*tcq_ns_14
let tcq_ns = 1e9*tcq_ns_15
let tcq_open_burst_ns_0 = delay_c10_b0
let tcq_open_burst_ns_1 = (delay_c10_b1 gt tcq_open_burst_ns_0)*delay_c10_b1 + (delay_c10_b1 le tcq_open_burst_ns_0)*tcq_open_burst_ns_0
let tcq_open_burst_ns_2 = (delay_c10_b2 gt tcq_open_burst_ns_1)*delay_c10_b2 + (delay_c10_b2 le tcq_open_burst_ns_1)*tcq_open_burst_ns_1
let tcq_open_burst_ns_3 = (delay_c10_b3 gt tcq_open_burst_ns_2)*delay_c10_b3 + (delay_c10_b3 le tcq_open_burst_ns_2)*tcq_open_burst_ns_2
let tcq_open_burst_ns = 1e9*tcq_open_burst_ns_3
let pcb_released = supply - 0.1
let wl_opening = 0.2*supply
let wl_any_0 = v(xdut.xcore.wl0)
let wl_any_1 = (v(xdut.xcore.wl1) gt wl_any_0)*v(xdut.xcore.wl1) + (v(xdut.xcore.wl1) le wl_any_0)*wl_any_0
let wl_any_2 = (v(xdut.xcore.wl2) gt wl_any_1)*v(xdut.xcore.wl2) + (v(xdut.xcore.wl2) le wl_any_1)*wl_any_1
let wl_any_3 = (v(xdut.xcore.wl3) gt wl_any_2)*v(xdut.xcore.wl3) + (v(xdut.xcore.wl3) le wl_any_2)*wl_any_2
let wl_any_4 = (v(xdut.xcore.wl4) gt wl_any_3)*v(xdut.xcore.wl4) + (v(xdut.xcore.wl4) le wl_any_3)*wl_any_3
let wl_any_5 = (v(xdut.xcore.wl5) gt wl_any_4)*v(xdut.xcore.wl5) + (v(xdut.xcore.wl5) le wl_any_4)*wl_any_4
let wl_any_6 = (v(xdut.xcore.wl6) gt wl_any_5)*v(xdut.xcore.wl6) + (v(xdut.xcore.wl6) le wl_any_5)*wl_any_5
let wl_any_7 = (v(xdut.xcore.wl7) gt wl_any_6)*v(xdut.xcore.wl7) + (v(xdut.xcore.wl7) le wl_any_6)*wl_any_6
let wl_any_8 = (v(xdut.xcore.wl8) gt wl_any_7)*v(xdut.xcore.wl8) + (v(xdut.xcore.wl8) le wl_any_7)*wl_any_7
let wl_any_9 = (v(xdut.xcore.wl9) gt wl_any_8)*v(xdut.xcore.wl9) + (v(xdut.xcore.wl9) le wl_any_8)*wl_any_8
let wl_any_10 = (v(xdut.xcore.wl10) gt wl_any_9)*v(xdut.xcore.wl10) + (v(xdut.xcore.wl10) le wl_any_9)*wl_any_9
let wl_any_11 = (v(xdut.xcore.wl11) gt wl_any_10)*v(xdut.xcore.wl11) + (v(xdut.xcore.wl11) le wl_any_10)*wl_any_10
let wl_any_12 = (v(xdut.xcore.wl12) gt wl_any_11)*v(xdut.xcore.wl12) + (v(xdut.xcore.wl12) le wl_any_11)*wl_any_11
let wl_any_13 = (v(xdut.xcore.wl13) gt wl_any_12)*v(xdut.xcore.wl13) + (v(xdut.xcore.wl13) le wl_any_12)*wl_any_12
let wl_any_14 = (v(xdut.xcore.wl14) gt wl_any_13)*v(xdut.xcore.wl14) + (v(xdut.xcore.wl14) le wl_any_13)*wl_any_13
let wl_any_15 = (v(xdut.xcore.wl15) gt wl_any_14)*v(xdut.xcore.wl15) + (v(xdut.xcore.wl15) le wl_any_14)*wl_any_14
let wl_any = 1*wl_any_15
meas tran pcb_up_c4 when v(xdut.xcore.pcb)=$&pcb_released rise=1 from=45.000n to=55.000n
meas tran wl_up_c4 when wl_any=$&wl_opening rise=1 from=45.000n to=55.000n
let pcb_to_wl_c4 = wl_up_c4 - pcb_up_c4
meas tran pcb_up_c5 when v(xdut.xcore.pcb)=$&pcb_released rise=1 from=55.000n to=65.000n
meas tran wl_up_c5 when wl_any=$&wl_opening rise=1 from=55.000n to=65.000n
let pcb_to_wl_c5 = wl_up_c5 - pcb_up_c5
meas tran pcb_up_c6 when v(xdut.xcore.pcb)=$&pcb_released rise=1 from=65.000n to=75.000n
meas tran wl_up_c6 when wl_any=$&wl_opening rise=1 from=65.000n to=75.000n
let pcb_to_wl_c6 = wl_up_c6 - pcb_up_c6
meas tran pcb_up_c7 when v(xdut.xcore.pcb)=$&pcb_released rise=1 from=75.000n to=85.000n
meas tran wl_up_c7 when wl_any=$&wl_opening rise=1 from=75.000n to=85.000n
let pcb_to_wl_c7 = wl_up_c7 - pcb_up_c7
meas tran pcb_up_c10 when v(xdut.xcore.pcb)=$&pcb_released rise=1 from=105.000n to=115.000n
meas tran wl_up_c10 when wl_any=$&wl_opening rise=1 from=105.000n to=115.000n
let pcb_to_wl_c10 = wl_up_c10 - pcb_up_c10
let pcb_to_wl_ps_0 = pcb_to_wl_c4
let pcb_to_wl_ps_1 = (pcb_to_wl_c5 lt pcb_to_wl_ps_0)*pcb_to_wl_c5 + (pcb_to_wl_c5 ge pcb_to_wl_ps_0)*pcb_to_wl_ps_0
let pcb_to_wl_ps_2 = (pcb_to_wl_c6 lt pcb_to_wl_ps_1)*pcb_to_wl_c6 + (pcb_to_wl_c6 ge pcb_to_wl_ps_1)*pcb_to_wl_ps_1
let pcb_to_wl_ps_3 = (pcb_to_wl_c7 lt pcb_to_wl_ps_2)*pcb_to_wl_c7 + (pcb_to_wl_c7 ge pcb_to_wl_ps_2)*pcb_to_wl_ps_2
let pcb_to_wl_ps_4 = (pcb_to_wl_c10 lt pcb_to_wl_ps_3)*pcb_to_wl_c10 + (pcb_to_wl_c10 ge pcb_to_wl_ps_3)*pcb_to_wl_ps_3
let pcb_to_wl_ps = 1e12*pcb_to_wl_ps_4
let sel_closed = 0.2*supply
let sel_any_0 = v(xdut.xcore.sel0)
let sel_any_1 = (v(xdut.xcore.sel1) gt sel_any_0)*v(xdut.xcore.sel1) + (v(xdut.xcore.sel1) le sel_any_0)*sel_any_0
let sel_any_2 = (v(xdut.xcore.sel2) gt sel_any_1)*v(xdut.xcore.sel2) + (v(xdut.xcore.sel2) le sel_any_1)*sel_any_1
let sel_any_3 = (v(xdut.xcore.sel3) gt sel_any_2)*v(xdut.xcore.sel3) + (v(xdut.xcore.sel3) le sel_any_2)*sel_any_2
let sel_any = 1*sel_any_3
meas tran sel_down_c4 when sel_any=$&sel_closed fall=LAST from=45.000n to=55.000n
meas tran sae_up_c4 when v(xdut.xcore.sae)=$&half rise=1 from=45.000n to=55.000n
let sel_to_sae_c4 = sae_up_c4 - sel_down_c4
meas tran sel_down_c5 when sel_any=$&sel_closed fall=LAST from=55.000n to=65.000n
meas tran sae_up_c5 when v(xdut.xcore.sae)=$&half rise=1 from=55.000n to=65.000n
let sel_to_sae_c5 = sae_up_c5 - sel_down_c5
meas tran sel_down_c6 when sel_any=$&sel_closed fall=LAST from=65.000n to=75.000n
meas tran sae_up_c6 when v(xdut.xcore.sae)=$&half rise=1 from=65.000n to=75.000n
let sel_to_sae_c6 = sae_up_c6 - sel_down_c6
meas tran sel_down_c7 when sel_any=$&sel_closed fall=LAST from=75.000n to=85.000n
meas tran sae_up_c7 when v(xdut.xcore.sae)=$&half rise=1 from=75.000n to=85.000n
let sel_to_sae_c7 = sae_up_c7 - sel_down_c7
meas tran sel_down_c10 when sel_any=$&sel_closed fall=LAST from=105.000n to=115.000n
meas tran sae_up_c10 when v(xdut.xcore.sae)=$&half rise=1 from=105.000n to=115.000n
let sel_to_sae_c10 = sae_up_c10 - sel_down_c10
let sel_to_sae_ps_0 = sel_to_sae_c4
let sel_to_sae_ps_1 = (sel_to_sae_c5 lt sel_to_sae_ps_0)*sel_to_sae_c5 + (sel_to_sae_c5 ge sel_to_sae_ps_0)*sel_to_sae_ps_0
let sel_to_sae_ps_2 = (sel_to_sae_c6 lt sel_to_sae_ps_1)*sel_to_sae_c6 + (sel_to_sae_c6 ge sel_to_sae_ps_1)*sel_to_sae_ps_1
let sel_to_sae_ps_3 = (sel_to_sae_c7 lt sel_to_sae_ps_2)*sel_to_sae_c7 + (sel_to_sae_c7 ge sel_to_sae_ps_2)*sel_to_sae_ps_2
let sel_to_sae_ps_4 = (sel_to_sae_c10 lt sel_to_sae_ps_3)*sel_to_sae_c10 + (sel_to_sae_c10 ge sel_to_sae_ps_3)*sel_to_sae_ps_3
let sel_to_sae_ps = 1e12*sel_to_sae_ps_4
echo tcq_ns = $&tcq_ns
echo tcq_open_burst_ns = $&tcq_open_burst_ns
echo pcb_to_wl_ps = $&pcb_to_wl_ps
echo sel_to_sae_ps = $&sel_to_sae_ps
.endc
