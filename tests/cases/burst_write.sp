* burst-write stimulus and measures, typed out by tests/cases/stimulus.py

.param period=10.0000n stop_time=95.000n
vclk clk_source 0 pulse(0 {vdd} 5.0n 0.1n 0.1n 4.9000n 10.0000n)
vrst_n rst_n_source 0 pwl(0.000n {vdd*0} 7.000n {vdd*0} 7.100n {vdd*1})
ven en_source 0 pwl(0.000n {vdd*0} 17.000n {vdd*0} 17.100n {vdd*1} 67.000n {vdd*1} 67.100n {vdd*0})
vwe we_source 0 pwl(0.000n {vdd*0} 27.000n {vdd*0} 27.100n {vdd*1} 67.000n {vdd*1} 67.100n {vdd*0})
vlast last_source 0 pwl(0.000n {vdd*0} 17.000n {vdd*0} 17.100n {vdd*1} 27.000n {vdd*1} 27.100n {vdd*0})
vburst_en burst_en_source 0 pwl(0.000n {vdd*1})
vaddr0 addr0_source 0 pwl(0.000n {vdd*0} 37.000n {vdd*0} 37.100n {vdd*1} 47.000n {vdd*1} 47.100n {vdd*0} 57.000n {vdd*0} 57.100n {vdd*1} 67.000n {vdd*1} 67.100n {vdd*0})
vaddr1 addr1_source 0 pwl(0.000n {vdd*0} 47.000n {vdd*0} 47.100n {vdd*1} 67.000n {vdd*1} 67.100n {vdd*0})
vaddr2 addr2_source 0 pwl(0.000n {vdd*0})
vaddr3 addr3_source 0 pwl(0.000n {vdd*0} 17.000n {vdd*0} 17.100n {vdd*1} 67.000n {vdd*1} 67.100n {vdd*0})
vaddr4 addr4_source 0 pwl(0.000n {vdd*0} 17.000n {vdd*0} 17.100n {vdd*1} 67.000n {vdd*1} 67.100n {vdd*0})
vaddr5 addr5_source 0 pwl(0.000n {vdd*0})
vdin0 din0_source 0 pwl(0.000n {vdd*0} 37.000n {vdd*0} 37.100n {vdd*1} 57.000n {vdd*1} 57.100n {vdd*0})
vdin1 din1_source 0 pwl(0.000n {vdd*0} 27.000n {vdd*0} 27.100n {vdd*1} 37.000n {vdd*1} 37.100n {vdd*0} 47.000n {vdd*0} 47.100n {vdd*1} 57.000n {vdd*1} 57.100n {vdd*0})
vdin2 din2_source 0 pwl(0.000n {vdd*0} 27.000n {vdd*0} 27.100n {vdd*1} 37.000n {vdd*1} 37.100n {vdd*0} 57.000n {vdd*0} 57.100n {vdd*1} 67.000n {vdd*1} 67.100n {vdd*0})
vdin3 din3_source 0 pwl(0.000n {vdd*0} 37.000n {vdd*0} 37.100n {vdd*1} 47.000n {vdd*1} 47.100n {vdd*0} 57.000n {vdd*0} 57.100n {vdd*1} 67.000n {vdd*1} 67.100n {vdd*0})

.ic v(xdut.xcore.xarray.xr0c0.q)=0 v(xdut.xcore.xarray.xr0c4.qb)=0 v(xdut.xcore.xarray.xr0c8.qb)=0 v(xdut.xcore.xarray.xr0c12.q)=0 v(xdut.xcore.xarray.xr0c1.qb)=0 v(xdut.xcore.xarray.xr0c5.q)=0 v(xdut.xcore.xarray.xr0c9.q)=0 v(xdut.xcore.xarray.xr0c13.qb)=0 v(xdut.xcore.xarray.xr0c2.qb)=0 v(xdut.xcore.xarray.xr0c6.qb)=0 v(xdut.xcore.xarray.xr0c10.q)=0 v(xdut.xcore.xarray.xr0c14.q)=0 v(xdut.xcore.xarray.xr0c3.q)=0 v(xdut.xcore.xarray.xr0c7.q)=0 v(xdut.xcore.xarray.xr0c11.qb)=0 v(xdut.xcore.xarray.xr0c15.qb)=0
.ic v(xdut.xcore.xarray.xr1c0.q)=0 v(xdut.xcore.xarray.xr1c4.qb)=0 v(xdut.xcore.xarray.xr1c8.qb)=0 v(xdut.xcore.xarray.xr1c12.q)=0 v(xdut.xcore.xarray.xr1c1.qb)=0 v(xdut.xcore.xarray.xr1c5.q)=0 v(xdut.xcore.xarray.xr1c9.q)=0 v(xdut.xcore.xarray.xr1c13.qb)=0 v(xdut.xcore.xarray.xr1c2.qb)=0 v(xdut.xcore.xarray.xr1c6.qb)=0 v(xdut.xcore.xarray.xr1c10.q)=0 v(xdut.xcore.xarray.xr1c14.q)=0 v(xdut.xcore.xarray.xr1c3.q)=0 v(xdut.xcore.xarray.xr1c7.q)=0 v(xdut.xcore.xarray.xr1c11.qb)=0 v(xdut.xcore.xarray.xr1c15.qb)=0
.ic v(xdut.xcore.xarray.xr2c0.q)=0 v(xdut.xcore.xarray.xr2c4.qb)=0 v(xdut.xcore.xarray.xr2c8.qb)=0 v(xdut.xcore.xarray.xr2c12.q)=0 v(xdut.xcore.xarray.xr2c1.qb)=0 v(xdut.xcore.xarray.xr2c5.q)=0 v(xdut.xcore.xarray.xr2c9.q)=0 v(xdut.xcore.xarray.xr2c13.qb)=0 v(xdut.xcore.xarray.xr2c2.qb)=0 v(xdut.xcore.xarray.xr2c6.qb)=0 v(xdut.xcore.xarray.xr2c10.q)=0 v(xdut.xcore.xarray.xr2c14.q)=0 v(xdut.xcore.xarray.xr2c3.q)=0 v(xdut.xcore.xarray.xr2c7.q)=0 v(xdut.xcore.xarray.xr2c11.qb)=0 v(xdut.xcore.xarray.xr2c15.qb)=0
.ic v(xdut.xcore.xarray.xr3c0.q)=0 v(xdut.xcore.xarray.xr3c4.qb)=0 v(xdut.xcore.xarray.xr3c8.qb)=0 v(xdut.xcore.xarray.xr3c12.q)=0 v(xdut.xcore.xarray.xr3c1.qb)=0 v(xdut.xcore.xarray.xr3c5.q)=0 v(xdut.xcore.xarray.xr3c9.q)=0 v(xdut.xcore.xarray.xr3c13.qb)=0 v(xdut.xcore.xarray.xr3c2.qb)=0 v(xdut.xcore.xarray.xr3c6.qb)=0 v(xdut.xcore.xarray.xr3c10.q)=0 v(xdut.xcore.xarray.xr3c14.q)=0 v(xdut.xcore.xarray.xr3c3.q)=0 v(xdut.xcore.xarray.xr3c7.q)=0 v(xdut.xcore.xarray.xr3c11.qb)=0 v(xdut.xcore.xarray.xr3c15.qb)=0
.ic v(xdut.xcore.xarray.xr4c0.q)=0 v(xdut.xcore.xarray.xr4c4.qb)=0 v(xdut.xcore.xarray.xr4c8.qb)=0 v(xdut.xcore.xarray.xr4c12.q)=0 v(xdut.xcore.xarray.xr4c1.qb)=0 v(xdut.xcore.xarray.xr4c5.q)=0 v(xdut.xcore.xarray.xr4c9.q)=0 v(xdut.xcore.xarray.xr4c13.qb)=0 v(xdut.xcore.xarray.xr4c2.qb)=0 v(xdut.xcore.xarray.xr4c6.qb)=0 v(xdut.xcore.xarray.xr4c10.q)=0 v(xdut.xcore.xarray.xr4c14.q)=0 v(xdut.xcore.xarray.xr4c3.q)=0 v(xdut.xcore.xarray.xr4c7.q)=0 v(xdut.xcore.xarray.xr4c11.qb)=0 v(xdut.xcore.xarray.xr4c15.qb)=0
.ic v(xdut.xcore.xarray.xr5c0.q)=0 v(xdut.xcore.xarray.xr5c4.qb)=0 v(xdut.xcore.xarray.xr5c8.qb)=0 v(xdut.xcore.xarray.xr5c12.q)=0 v(xdut.xcore.xarray.xr5c1.qb)=0 v(xdut.xcore.xarray.xr5c5.q)=0 v(xdut.xcore.xarray.xr5c9.q)=0 v(xdut.xcore.xarray.xr5c13.qb)=0 v(xdut.xcore.xarray.xr5c2.qb)=0 v(xdut.xcore.xarray.xr5c6.qb)=0 v(xdut.xcore.xarray.xr5c10.q)=0 v(xdut.xcore.xarray.xr5c14.q)=0 v(xdut.xcore.xarray.xr5c3.q)=0 v(xdut.xcore.xarray.xr5c7.q)=0 v(xdut.xcore.xarray.xr5c11.qb)=0 v(xdut.xcore.xarray.xr5c15.qb)=0
.ic v(xdut.xcore.xarray.xr6c0.qb)=0 v(xdut.xcore.xarray.xr6c4.q)=0 v(xdut.xcore.xarray.xr6c8.q)=0 v(xdut.xcore.xarray.xr6c12.qb)=0 v(xdut.xcore.xarray.xr6c1.q)=0 v(xdut.xcore.xarray.xr6c5.qb)=0 v(xdut.xcore.xarray.xr6c9.qb)=0 v(xdut.xcore.xarray.xr6c13.q)=0 v(xdut.xcore.xarray.xr6c2.q)=0 v(xdut.xcore.xarray.xr6c6.q)=0 v(xdut.xcore.xarray.xr6c10.qb)=0 v(xdut.xcore.xarray.xr6c14.qb)=0 v(xdut.xcore.xarray.xr6c3.qb)=0 v(xdut.xcore.xarray.xr6c7.qb)=0 v(xdut.xcore.xarray.xr6c11.q)=0 v(xdut.xcore.xarray.xr6c15.q)=0
.ic v(xdut.xcore.xarray.xr7c0.q)=0 v(xdut.xcore.xarray.xr7c4.qb)=0 v(xdut.xcore.xarray.xr7c8.qb)=0 v(xdut.xcore.xarray.xr7c12.q)=0 v(xdut.xcore.xarray.xr7c1.qb)=0 v(xdut.xcore.xarray.xr7c5.q)=0 v(xdut.xcore.xarray.xr7c9.q)=0 v(xdut.xcore.xarray.xr7c13.qb)=0 v(xdut.xcore.xarray.xr7c2.qb)=0 v(xdut.xcore.xarray.xr7c6.qb)=0 v(xdut.xcore.xarray.xr7c10.q)=0 v(xdut.xcore.xarray.xr7c14.q)=0 v(xdut.xcore.xarray.xr7c3.q)=0 v(xdut.xcore.xarray.xr7c7.q)=0 v(xdut.xcore.xarray.xr7c11.qb)=0 v(xdut.xcore.xarray.xr7c15.qb)=0
.ic v(xdut.xcore.xarray.xr8c0.q)=0 v(xdut.xcore.xarray.xr8c4.qb)=0 v(xdut.xcore.xarray.xr8c8.qb)=0 v(xdut.xcore.xarray.xr8c12.q)=0 v(xdut.xcore.xarray.xr8c1.qb)=0 v(xdut.xcore.xarray.xr8c5.q)=0 v(xdut.xcore.xarray.xr8c9.q)=0 v(xdut.xcore.xarray.xr8c13.qb)=0 v(xdut.xcore.xarray.xr8c2.qb)=0 v(xdut.xcore.xarray.xr8c6.qb)=0 v(xdut.xcore.xarray.xr8c10.q)=0 v(xdut.xcore.xarray.xr8c14.q)=0 v(xdut.xcore.xarray.xr8c3.q)=0 v(xdut.xcore.xarray.xr8c7.q)=0 v(xdut.xcore.xarray.xr8c11.qb)=0 v(xdut.xcore.xarray.xr8c15.qb)=0
.ic v(xdut.xcore.xarray.xr9c0.q)=0 v(xdut.xcore.xarray.xr9c4.qb)=0 v(xdut.xcore.xarray.xr9c8.qb)=0 v(xdut.xcore.xarray.xr9c12.q)=0 v(xdut.xcore.xarray.xr9c1.qb)=0 v(xdut.xcore.xarray.xr9c5.q)=0 v(xdut.xcore.xarray.xr9c9.q)=0 v(xdut.xcore.xarray.xr9c13.qb)=0 v(xdut.xcore.xarray.xr9c2.qb)=0 v(xdut.xcore.xarray.xr9c6.qb)=0 v(xdut.xcore.xarray.xr9c10.q)=0 v(xdut.xcore.xarray.xr9c14.q)=0 v(xdut.xcore.xarray.xr9c3.q)=0 v(xdut.xcore.xarray.xr9c7.q)=0 v(xdut.xcore.xarray.xr9c11.qb)=0 v(xdut.xcore.xarray.xr9c15.qb)=0
.ic v(xdut.xcore.xarray.xr10c0.q)=0 v(xdut.xcore.xarray.xr10c4.qb)=0 v(xdut.xcore.xarray.xr10c8.qb)=0 v(xdut.xcore.xarray.xr10c12.q)=0 v(xdut.xcore.xarray.xr10c1.qb)=0 v(xdut.xcore.xarray.xr10c5.q)=0 v(xdut.xcore.xarray.xr10c9.q)=0 v(xdut.xcore.xarray.xr10c13.qb)=0 v(xdut.xcore.xarray.xr10c2.qb)=0 v(xdut.xcore.xarray.xr10c6.qb)=0 v(xdut.xcore.xarray.xr10c10.q)=0 v(xdut.xcore.xarray.xr10c14.q)=0 v(xdut.xcore.xarray.xr10c3.q)=0 v(xdut.xcore.xarray.xr10c7.q)=0 v(xdut.xcore.xarray.xr10c11.qb)=0 v(xdut.xcore.xarray.xr10c15.qb)=0
.ic v(xdut.xcore.xarray.xr11c0.q)=0 v(xdut.xcore.xarray.xr11c4.qb)=0 v(xdut.xcore.xarray.xr11c8.qb)=0 v(xdut.xcore.xarray.xr11c12.q)=0 v(xdut.xcore.xarray.xr11c1.qb)=0 v(xdut.xcore.xarray.xr11c5.q)=0 v(xdut.xcore.xarray.xr11c9.q)=0 v(xdut.xcore.xarray.xr11c13.qb)=0 v(xdut.xcore.xarray.xr11c2.qb)=0 v(xdut.xcore.xarray.xr11c6.qb)=0 v(xdut.xcore.xarray.xr11c10.q)=0 v(xdut.xcore.xarray.xr11c14.q)=0 v(xdut.xcore.xarray.xr11c3.q)=0 v(xdut.xcore.xarray.xr11c7.q)=0 v(xdut.xcore.xarray.xr11c11.qb)=0 v(xdut.xcore.xarray.xr11c15.qb)=0
.ic v(xdut.xcore.xarray.xr12c0.q)=0 v(xdut.xcore.xarray.xr12c4.qb)=0 v(xdut.xcore.xarray.xr12c8.qb)=0 v(xdut.xcore.xarray.xr12c12.q)=0 v(xdut.xcore.xarray.xr12c1.qb)=0 v(xdut.xcore.xarray.xr12c5.q)=0 v(xdut.xcore.xarray.xr12c9.q)=0 v(xdut.xcore.xarray.xr12c13.qb)=0 v(xdut.xcore.xarray.xr12c2.qb)=0 v(xdut.xcore.xarray.xr12c6.qb)=0 v(xdut.xcore.xarray.xr12c10.q)=0 v(xdut.xcore.xarray.xr12c14.q)=0 v(xdut.xcore.xarray.xr12c3.q)=0 v(xdut.xcore.xarray.xr12c7.q)=0 v(xdut.xcore.xarray.xr12c11.qb)=0 v(xdut.xcore.xarray.xr12c15.qb)=0
.ic v(xdut.xcore.xarray.xr13c0.q)=0 v(xdut.xcore.xarray.xr13c4.qb)=0 v(xdut.xcore.xarray.xr13c8.qb)=0 v(xdut.xcore.xarray.xr13c12.q)=0 v(xdut.xcore.xarray.xr13c1.qb)=0 v(xdut.xcore.xarray.xr13c5.q)=0 v(xdut.xcore.xarray.xr13c9.q)=0 v(xdut.xcore.xarray.xr13c13.qb)=0 v(xdut.xcore.xarray.xr13c2.qb)=0 v(xdut.xcore.xarray.xr13c6.qb)=0 v(xdut.xcore.xarray.xr13c10.q)=0 v(xdut.xcore.xarray.xr13c14.q)=0 v(xdut.xcore.xarray.xr13c3.q)=0 v(xdut.xcore.xarray.xr13c7.q)=0 v(xdut.xcore.xarray.xr13c11.qb)=0 v(xdut.xcore.xarray.xr13c15.qb)=0
.ic v(xdut.xcore.xarray.xr14c0.q)=0 v(xdut.xcore.xarray.xr14c4.qb)=0 v(xdut.xcore.xarray.xr14c8.qb)=0 v(xdut.xcore.xarray.xr14c12.q)=0 v(xdut.xcore.xarray.xr14c1.qb)=0 v(xdut.xcore.xarray.xr14c5.q)=0 v(xdut.xcore.xarray.xr14c9.q)=0 v(xdut.xcore.xarray.xr14c13.qb)=0 v(xdut.xcore.xarray.xr14c2.qb)=0 v(xdut.xcore.xarray.xr14c6.qb)=0 v(xdut.xcore.xarray.xr14c10.q)=0 v(xdut.xcore.xarray.xr14c14.q)=0 v(xdut.xcore.xarray.xr14c3.q)=0 v(xdut.xcore.xarray.xr14c7.q)=0 v(xdut.xcore.xarray.xr14c11.qb)=0 v(xdut.xcore.xarray.xr14c15.qb)=0
.ic v(xdut.xcore.xarray.xr15c0.q)=0 v(xdut.xcore.xarray.xr15c4.qb)=0 v(xdut.xcore.xarray.xr15c8.qb)=0 v(xdut.xcore.xarray.xr15c12.q)=0 v(xdut.xcore.xarray.xr15c1.qb)=0 v(xdut.xcore.xarray.xr15c5.q)=0 v(xdut.xcore.xarray.xr15c9.q)=0 v(xdut.xcore.xarray.xr15c13.qb)=0 v(xdut.xcore.xarray.xr15c2.qb)=0 v(xdut.xcore.xarray.xr15c6.qb)=0 v(xdut.xcore.xarray.xr15c10.q)=0 v(xdut.xcore.xarray.xr15c14.q)=0 v(xdut.xcore.xarray.xr15c3.q)=0 v(xdut.xcore.xarray.xr15c7.q)=0 v(xdut.xcore.xarray.xr15c11.qb)=0 v(xdut.xcore.xarray.xr15c15.qb)=0

.tran 0.1n 95.000n
.control
save vpwr xdut.xcore.wl0 xdut.xcore.wl1 xdut.xcore.wl2 xdut.xcore.wl3 xdut.xcore.wl4 xdut.xcore.wl5 xdut.xcore.wl6 xdut.xcore.wl7 xdut.xcore.wl8 xdut.xcore.wl9 xdut.xcore.wl10 xdut.xcore.wl11 xdut.xcore.wl12 xdut.xcore.wl13 xdut.xcore.wl14 xdut.xcore.wl15 xdut.xcore.bl0 xdut.xcore.blb0 xdut.xcore.bl1 xdut.xcore.blb1 xdut.xcore.bl2 xdut.xcore.blb2 xdut.xcore.bl3 xdut.xcore.blb3 xdut.xcore.bl4 xdut.xcore.blb4 xdut.xcore.bl5 xdut.xcore.blb5 xdut.xcore.bl6 xdut.xcore.blb6 xdut.xcore.bl7 xdut.xcore.blb7 xdut.xcore.bl8 xdut.xcore.blb8 xdut.xcore.bl9 xdut.xcore.blb9 xdut.xcore.bl10 xdut.xcore.blb10 xdut.xcore.bl11 xdut.xcore.blb11 xdut.xcore.bl12 xdut.xcore.blb12 xdut.xcore.bl13 xdut.xcore.blb13 xdut.xcore.bl14 xdut.xcore.blb14 xdut.xcore.bl15 xdut.xcore.blb15 xdut.xcore.xarray.xr6c0.q xdut.xcore.xarray.xr6c1.q xdut.xcore.xarray.xr6c2.q xdut.xcore.xarray.xr6c3.q xdut.xcore.xarray.xr6c4.q xdut.xcore.xarray.xr6c5.q xdut.xcore.xarray.xr6c6.q xdut.xcore.xarray.xr6c7.q xdut.xcore.xarray.xr6c8.q xdut.xcore.xarray.xr6c9.q xdut.xcore.xarray.xr6c10.q xdut.xcore.xarray.xr6c11.q xdut.xcore.xarray.xr6c12.q xdut.xcore.xarray.xr6c13.q xdut.xcore.xarray.xr6c14.q xdut.xcore.xarray.xr6c15.q
run
let supply = v(vpwr)[0]
let half = supply/2
let stop = 94.800e-9
let period_s = 10.0000e-9
meas tran wl_r0_c3 max v(xdut.xcore.wl0) from=35.000n to=45.000n
meas tran wl_r0_c4 max v(xdut.xcore.wl0) from=45.000n to=55.000n
meas tran wl_r0_c5 max v(xdut.xcore.wl0) from=55.000n to=65.000n
meas tran wl_r0_c6 max v(xdut.xcore.wl0) from=65.000n to=75.000n
meas tran wl_r1_c3 max v(xdut.xcore.wl1) from=35.000n to=45.000n
meas tran wl_r1_c4 max v(xdut.xcore.wl1) from=45.000n to=55.000n
meas tran wl_r1_c5 max v(xdut.xcore.wl1) from=55.000n to=65.000n
meas tran wl_r1_c6 max v(xdut.xcore.wl1) from=65.000n to=75.000n
meas tran wl_r2_c3 max v(xdut.xcore.wl2) from=35.000n to=45.000n
meas tran wl_r2_c4 max v(xdut.xcore.wl2) from=45.000n to=55.000n
meas tran wl_r2_c5 max v(xdut.xcore.wl2) from=55.000n to=65.000n
meas tran wl_r2_c6 max v(xdut.xcore.wl2) from=65.000n to=75.000n
meas tran wl_r3_c3 max v(xdut.xcore.wl3) from=35.000n to=45.000n
meas tran wl_r3_c4 max v(xdut.xcore.wl3) from=45.000n to=55.000n
meas tran wl_r3_c5 max v(xdut.xcore.wl3) from=55.000n to=65.000n
meas tran wl_r3_c6 max v(xdut.xcore.wl3) from=65.000n to=75.000n
meas tran wl_r4_c3 max v(xdut.xcore.wl4) from=35.000n to=45.000n
meas tran wl_r4_c4 max v(xdut.xcore.wl4) from=45.000n to=55.000n
meas tran wl_r4_c5 max v(xdut.xcore.wl4) from=55.000n to=65.000n
meas tran wl_r4_c6 max v(xdut.xcore.wl4) from=65.000n to=75.000n
meas tran wl_r5_c3 max v(xdut.xcore.wl5) from=35.000n to=45.000n
meas tran wl_r5_c4 max v(xdut.xcore.wl5) from=45.000n to=55.000n
meas tran wl_r5_c5 max v(xdut.xcore.wl5) from=55.000n to=65.000n
meas tran wl_r5_c6 max v(xdut.xcore.wl5) from=65.000n to=75.000n
meas tran wl_r6_c3 max v(xdut.xcore.wl6) from=35.000n to=45.000n
meas tran wl_r6_c4 max v(xdut.xcore.wl6) from=45.000n to=55.000n
meas tran wl_r6_c5 max v(xdut.xcore.wl6) from=55.000n to=65.000n
meas tran wl_r6_c6 max v(xdut.xcore.wl6) from=65.000n to=75.000n
meas tran wl_r7_c3 max v(xdut.xcore.wl7) from=35.000n to=45.000n
meas tran wl_r7_c4 max v(xdut.xcore.wl7) from=45.000n to=55.000n
meas tran wl_r7_c5 max v(xdut.xcore.wl7) from=55.000n to=65.000n
meas tran wl_r7_c6 max v(xdut.xcore.wl7) from=65.000n to=75.000n
meas tran wl_r8_c3 max v(xdut.xcore.wl8) from=35.000n to=45.000n
meas tran wl_r8_c4 max v(xdut.xcore.wl8) from=45.000n to=55.000n
meas tran wl_r8_c5 max v(xdut.xcore.wl8) from=55.000n to=65.000n
meas tran wl_r8_c6 max v(xdut.xcore.wl8) from=65.000n to=75.000n
meas tran wl_r9_c3 max v(xdut.xcore.wl9) from=35.000n to=45.000n
meas tran wl_r9_c4 max v(xdut.xcore.wl9) from=45.000n to=55.000n
meas tran wl_r9_c5 max v(xdut.xcore.wl9) from=55.000n to=65.000n
meas tran wl_r9_c6 max v(xdut.xcore.wl9) from=65.000n to=75.000n
meas tran wl_r10_c3 max v(xdut.xcore.wl10) from=35.000n to=45.000n
meas tran wl_r10_c4 max v(xdut.xcore.wl10) from=45.000n to=55.000n
meas tran wl_r10_c5 max v(xdut.xcore.wl10) from=55.000n to=65.000n
meas tran wl_r10_c6 max v(xdut.xcore.wl10) from=65.000n to=75.000n
meas tran wl_r11_c3 max v(xdut.xcore.wl11) from=35.000n to=45.000n
meas tran wl_r11_c4 max v(xdut.xcore.wl11) from=45.000n to=55.000n
meas tran wl_r11_c5 max v(xdut.xcore.wl11) from=55.000n to=65.000n
meas tran wl_r11_c6 max v(xdut.xcore.wl11) from=65.000n to=75.000n
meas tran wl_r12_c3 max v(xdut.xcore.wl12) from=35.000n to=45.000n
meas tran wl_r12_c4 max v(xdut.xcore.wl12) from=45.000n to=55.000n
meas tran wl_r12_c5 max v(xdut.xcore.wl12) from=55.000n to=65.000n
meas tran wl_r12_c6 max v(xdut.xcore.wl12) from=65.000n to=75.000n
meas tran wl_r13_c3 max v(xdut.xcore.wl13) from=35.000n to=45.000n
meas tran wl_r13_c4 max v(xdut.xcore.wl13) from=45.000n to=55.000n
meas tran wl_r13_c5 max v(xdut.xcore.wl13) from=55.000n to=65.000n
meas tran wl_r13_c6 max v(xdut.xcore.wl13) from=65.000n to=75.000n
meas tran wl_r14_c3 max v(xdut.xcore.wl14) from=35.000n to=45.000n
meas tran wl_r14_c4 max v(xdut.xcore.wl14) from=45.000n to=55.000n
meas tran wl_r14_c5 max v(xdut.xcore.wl14) from=55.000n to=65.000n
meas tran wl_r14_c6 max v(xdut.xcore.wl14) from=65.000n to=75.000n
meas tran wl_r15_c3 max v(xdut.xcore.wl15) from=35.000n to=45.000n
meas tran wl_r15_c4 max v(xdut.xcore.wl15) from=45.000n to=55.000n
meas tran wl_r15_c5 max v(xdut.xcore.wl15) from=55.000n to=65.000n
meas tran wl_r15_c6 max v(xdut.xcore.wl15) from=65.000n to=75.000n
let wl_pulses = (wl_r0_c3 gt half) + (wl_r0_c4 gt half) + (wl_r0_c5 gt half) + (wl_r0_c6 gt half) + (wl_r1_c3 gt half) + (wl_r1_c4 gt half) + (wl_r1_c5 gt half) + (wl_r1_c6 gt half) + (wl_r2_c3 gt half) + (wl_r2_c4 gt half) + (wl_r2_c5 gt half) + (wl_r2_c6 gt half) + (wl_r3_c3 gt half) + (wl_r3_c4 gt half) + (wl_r3_c5 gt half) + (wl_r3_c6 gt half) + (wl_r4_c3 gt half) + (wl_r4_c4 gt half) + (wl_r4_c5 gt half) + (wl_r4_c6 gt half) + (wl_r5_c3 gt half) + (wl_r5_c4 gt half) + (wl_r5_c5 gt half) + (wl_r5_c6 gt half) + (wl_r6_c3 gt half) + (wl_r6_c4 gt half) + (wl_r6_c5 gt half) + (wl_r6_c6 gt half) + (wl_r7_c3 gt half) + (wl_r7_c4 gt half) + (wl_r7_c5 gt half) + (wl_r7_c6 gt half) + (wl_r8_c3 gt half) + (wl_r8_c4 gt half) + (wl_r8_c5 gt half) + (wl_r8_c6 gt half) + (wl_r9_c3 gt half) + (wl_r9_c4 gt half) + (wl_r9_c5 gt half) + (wl_r9_c6 gt half) + (wl_r10_c3 gt half) + (wl_r10_c4 gt half) + (wl_r10_c5 gt half) + (wl_r10_c6 gt half) + (wl_r11_c3 gt half) + (wl_r11_c4 gt half) + (wl_r11_c5 gt half) + (wl_r11_c6 gt half) + (wl_r12_c3 gt half) + (wl_r12_c4 gt half) + (wl_r12_c5 gt half) + (wl_r12_c6 gt half) + (wl_r13_c3 gt half) + (wl_r13_c4 gt half) + (wl_r13_c5 gt half) + (wl_r13_c6 gt half) + (wl_r14_c3 gt half) + (wl_r14_c4 gt half) + (wl_r14_c5 gt half) + (wl_r14_c6 gt half) + (wl_r15_c3 gt half) + (wl_r15_c4 gt half) + (wl_r15_c5 gt half) + (wl_r15_c6 gt half)
meas tran landing_on when v(xdut.xcore.wl6)=$&half rise=1 td=65.000n
meas tran landing_off when v(xdut.xcore.wl6)=$&half fall=1 td=65.000n
meas tran low_c0 max v(xdut.xcore.bl0) from=$&landing_on to=$&landing_off
meas tran low_c4 max v(xdut.xcore.blb4) from=$&landing_on to=$&landing_off
meas tran low_c8 max v(xdut.xcore.blb8) from=$&landing_on to=$&landing_off
meas tran low_c12 max v(xdut.xcore.bl12) from=$&landing_on to=$&landing_off
meas tran low_c1 max v(xdut.xcore.blb1) from=$&landing_on to=$&landing_off
meas tran low_c5 max v(xdut.xcore.bl5) from=$&landing_on to=$&landing_off
meas tran low_c9 max v(xdut.xcore.bl9) from=$&landing_on to=$&landing_off
meas tran low_c13 max v(xdut.xcore.blb13) from=$&landing_on to=$&landing_off
meas tran low_c2 max v(xdut.xcore.blb2) from=$&landing_on to=$&landing_off
meas tran low_c6 max v(xdut.xcore.blb6) from=$&landing_on to=$&landing_off
meas tran low_c10 max v(xdut.xcore.bl10) from=$&landing_on to=$&landing_off
meas tran low_c14 max v(xdut.xcore.bl14) from=$&landing_on to=$&landing_off
let low_bl_mv_0 = low_c0
let low_bl_mv_1 = (low_c4 gt low_bl_mv_0)*low_c4 + (low_c4 le low_bl_mv_0)*low_bl_mv_0
let low_bl_mv_2 = (low_c8 gt low_bl_mv_1)*low_c8 + (low_c8 le low_bl_mv_1)*low_bl_mv_1
let low_bl_mv_3 = (low_c12 gt low_bl_mv_2)*low_c12 + (low_c12 le low_bl_mv_2)*low_bl_mv_2
let low_bl_mv_4 = (low_c1 gt low_bl_mv_3)*low_c1 + (low_c1 le low_bl_mv_3)*low_bl_mv_3
let low_bl_mv_5 = (low_c5 gt low_bl_mv_4)*low_c5 + (low_c5 le low_bl_mv_4)*low_bl_mv_4
let low_bl_mv_6 = (low_c9 gt low_bl_mv_5)*low_c9 + (low_c9 le low_bl_mv_5)*low_bl_mv_5
let low_bl_mv_7 = (low_c13 gt low_bl_mv_6)*low_c13 + (low_c13 le low_bl_mv_6)*low_bl_mv_6
let low_bl_mv_8 = (low_c2 gt low_bl_mv_7)*low_c2 + (low_c2 le low_bl_mv_7)*low_bl_mv_7
let low_bl_mv_9 = (low_c6 gt low_bl_mv_8)*low_c6 + (low_c6 le low_bl_mv_8)*low_bl_mv_8
let low_bl_mv_10 = (low_c10 gt low_bl_mv_9)*low_c10 + (low_c10 le low_bl_mv_9)*low_bl_mv_9
let low_bl_mv_11 = (low_c14 gt low_bl_mv_10)*low_c14 + (low_c14 le low_bl_mv_10)*low_bl_mv_10
let low_bl_mv = 1000*low_bl_mv_11
meas tran cell_c0 find v(xdut.xcore.xarray.xr6c0.q) at=$&stop
meas tran cell_c4 find v(xdut.xcore.xarray.xr6c4.q) at=$&stop
meas tran cell_c8 find v(xdut.xcore.xarray.xr6c8.q) at=$&stop
meas tran cell_c12 find v(xdut.xcore.xarray.xr6c12.q) at=$&stop
meas tran cell_c1 find v(xdut.xcore.xarray.xr6c1.q) at=$&stop
meas tran cell_c5 find v(xdut.xcore.xarray.xr6c5.q) at=$&stop
meas tran cell_c9 find v(xdut.xcore.xarray.xr6c9.q) at=$&stop
meas tran cell_c13 find v(xdut.xcore.xarray.xr6c13.q) at=$&stop
meas tran cell_c2 find v(xdut.xcore.xarray.xr6c2.q) at=$&stop
meas tran cell_c6 find v(xdut.xcore.xarray.xr6c6.q) at=$&stop
meas tran cell_c10 find v(xdut.xcore.xarray.xr6c10.q) at=$&stop
meas tran cell_c14 find v(xdut.xcore.xarray.xr6c14.q) at=$&stop
meas tran cell_c3 find v(xdut.xcore.xarray.xr6c3.q) at=$&stop
meas tran cell_c7 find v(xdut.xcore.xarray.xr6c7.q) at=$&stop
meas tran cell_c11 find v(xdut.xcore.xarray.xr6c11.q) at=$&stop
meas tran cell_c15 find v(xdut.xcore.xarray.xr6c15.q) at=$&stop
let cells_wrong = (cell_c0 gt half) + (cell_c4 lt half) + (cell_c8 lt half) + (cell_c12 gt half) + (cell_c1 lt half) + (cell_c5 gt half) + (cell_c9 gt half) + (cell_c13 lt half) + (cell_c2 lt half) + (cell_c6 lt half) + (cell_c10 gt half) + (cell_c14 gt half) + (cell_c3 gt half) + (cell_c7 gt half) + (cell_c11 lt half) + (cell_c15 lt half)
echo cells_wrong = $&cells_wrong
echo wl_pulses = $&wl_pulses
echo low_bl_mv = $&low_bl_mv
.endc
