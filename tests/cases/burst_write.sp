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

.ic v(xdut.xarray.xr0c0.q)=0 v(xdut.xarray.xr0c4.qb)=0 v(xdut.xarray.xr0c8.qb)=0 v(xdut.xarray.xr0c12.q)=0 v(xdut.xarray.xr0c1.qb)=0 v(xdut.xarray.xr0c5.q)=0 v(xdut.xarray.xr0c9.q)=0 v(xdut.xarray.xr0c13.qb)=0 v(xdut.xarray.xr0c2.qb)=0 v(xdut.xarray.xr0c6.qb)=0 v(xdut.xarray.xr0c10.q)=0 v(xdut.xarray.xr0c14.q)=0 v(xdut.xarray.xr0c3.q)=0 v(xdut.xarray.xr0c7.q)=0 v(xdut.xarray.xr0c11.qb)=0 v(xdut.xarray.xr0c15.qb)=0
.ic v(xdut.xarray.xr1c0.q)=0 v(xdut.xarray.xr1c4.qb)=0 v(xdut.xarray.xr1c8.qb)=0 v(xdut.xarray.xr1c12.q)=0 v(xdut.xarray.xr1c1.qb)=0 v(xdut.xarray.xr1c5.q)=0 v(xdut.xarray.xr1c9.q)=0 v(xdut.xarray.xr1c13.qb)=0 v(xdut.xarray.xr1c2.qb)=0 v(xdut.xarray.xr1c6.qb)=0 v(xdut.xarray.xr1c10.q)=0 v(xdut.xarray.xr1c14.q)=0 v(xdut.xarray.xr1c3.q)=0 v(xdut.xarray.xr1c7.q)=0 v(xdut.xarray.xr1c11.qb)=0 v(xdut.xarray.xr1c15.qb)=0
.ic v(xdut.xarray.xr2c0.q)=0 v(xdut.xarray.xr2c4.qb)=0 v(xdut.xarray.xr2c8.qb)=0 v(xdut.xarray.xr2c12.q)=0 v(xdut.xarray.xr2c1.qb)=0 v(xdut.xarray.xr2c5.q)=0 v(xdut.xarray.xr2c9.q)=0 v(xdut.xarray.xr2c13.qb)=0 v(xdut.xarray.xr2c2.qb)=0 v(xdut.xarray.xr2c6.qb)=0 v(xdut.xarray.xr2c10.q)=0 v(xdut.xarray.xr2c14.q)=0 v(xdut.xarray.xr2c3.q)=0 v(xdut.xarray.xr2c7.q)=0 v(xdut.xarray.xr2c11.qb)=0 v(xdut.xarray.xr2c15.qb)=0
.ic v(xdut.xarray.xr3c0.q)=0 v(xdut.xarray.xr3c4.qb)=0 v(xdut.xarray.xr3c8.qb)=0 v(xdut.xarray.xr3c12.q)=0 v(xdut.xarray.xr3c1.qb)=0 v(xdut.xarray.xr3c5.q)=0 v(xdut.xarray.xr3c9.q)=0 v(xdut.xarray.xr3c13.qb)=0 v(xdut.xarray.xr3c2.qb)=0 v(xdut.xarray.xr3c6.qb)=0 v(xdut.xarray.xr3c10.q)=0 v(xdut.xarray.xr3c14.q)=0 v(xdut.xarray.xr3c3.q)=0 v(xdut.xarray.xr3c7.q)=0 v(xdut.xarray.xr3c11.qb)=0 v(xdut.xarray.xr3c15.qb)=0
.ic v(xdut.xarray.xr4c0.q)=0 v(xdut.xarray.xr4c4.qb)=0 v(xdut.xarray.xr4c8.qb)=0 v(xdut.xarray.xr4c12.q)=0 v(xdut.xarray.xr4c1.qb)=0 v(xdut.xarray.xr4c5.q)=0 v(xdut.xarray.xr4c9.q)=0 v(xdut.xarray.xr4c13.qb)=0 v(xdut.xarray.xr4c2.qb)=0 v(xdut.xarray.xr4c6.qb)=0 v(xdut.xarray.xr4c10.q)=0 v(xdut.xarray.xr4c14.q)=0 v(xdut.xarray.xr4c3.q)=0 v(xdut.xarray.xr4c7.q)=0 v(xdut.xarray.xr4c11.qb)=0 v(xdut.xarray.xr4c15.qb)=0
.ic v(xdut.xarray.xr5c0.q)=0 v(xdut.xarray.xr5c4.qb)=0 v(xdut.xarray.xr5c8.qb)=0 v(xdut.xarray.xr5c12.q)=0 v(xdut.xarray.xr5c1.qb)=0 v(xdut.xarray.xr5c5.q)=0 v(xdut.xarray.xr5c9.q)=0 v(xdut.xarray.xr5c13.qb)=0 v(xdut.xarray.xr5c2.qb)=0 v(xdut.xarray.xr5c6.qb)=0 v(xdut.xarray.xr5c10.q)=0 v(xdut.xarray.xr5c14.q)=0 v(xdut.xarray.xr5c3.q)=0 v(xdut.xarray.xr5c7.q)=0 v(xdut.xarray.xr5c11.qb)=0 v(xdut.xarray.xr5c15.qb)=0
.ic v(xdut.xarray.xr6c0.qb)=0 v(xdut.xarray.xr6c4.q)=0 v(xdut.xarray.xr6c8.q)=0 v(xdut.xarray.xr6c12.qb)=0 v(xdut.xarray.xr6c1.q)=0 v(xdut.xarray.xr6c5.qb)=0 v(xdut.xarray.xr6c9.qb)=0 v(xdut.xarray.xr6c13.q)=0 v(xdut.xarray.xr6c2.q)=0 v(xdut.xarray.xr6c6.q)=0 v(xdut.xarray.xr6c10.qb)=0 v(xdut.xarray.xr6c14.qb)=0 v(xdut.xarray.xr6c3.qb)=0 v(xdut.xarray.xr6c7.qb)=0 v(xdut.xarray.xr6c11.q)=0 v(xdut.xarray.xr6c15.q)=0
.ic v(xdut.xarray.xr7c0.q)=0 v(xdut.xarray.xr7c4.qb)=0 v(xdut.xarray.xr7c8.qb)=0 v(xdut.xarray.xr7c12.q)=0 v(xdut.xarray.xr7c1.qb)=0 v(xdut.xarray.xr7c5.q)=0 v(xdut.xarray.xr7c9.q)=0 v(xdut.xarray.xr7c13.qb)=0 v(xdut.xarray.xr7c2.qb)=0 v(xdut.xarray.xr7c6.qb)=0 v(xdut.xarray.xr7c10.q)=0 v(xdut.xarray.xr7c14.q)=0 v(xdut.xarray.xr7c3.q)=0 v(xdut.xarray.xr7c7.q)=0 v(xdut.xarray.xr7c11.qb)=0 v(xdut.xarray.xr7c15.qb)=0
.ic v(xdut.xarray.xr8c0.q)=0 v(xdut.xarray.xr8c4.qb)=0 v(xdut.xarray.xr8c8.qb)=0 v(xdut.xarray.xr8c12.q)=0 v(xdut.xarray.xr8c1.qb)=0 v(xdut.xarray.xr8c5.q)=0 v(xdut.xarray.xr8c9.q)=0 v(xdut.xarray.xr8c13.qb)=0 v(xdut.xarray.xr8c2.qb)=0 v(xdut.xarray.xr8c6.qb)=0 v(xdut.xarray.xr8c10.q)=0 v(xdut.xarray.xr8c14.q)=0 v(xdut.xarray.xr8c3.q)=0 v(xdut.xarray.xr8c7.q)=0 v(xdut.xarray.xr8c11.qb)=0 v(xdut.xarray.xr8c15.qb)=0
.ic v(xdut.xarray.xr9c0.q)=0 v(xdut.xarray.xr9c4.qb)=0 v(xdut.xarray.xr9c8.qb)=0 v(xdut.xarray.xr9c12.q)=0 v(xdut.xarray.xr9c1.qb)=0 v(xdut.xarray.xr9c5.q)=0 v(xdut.xarray.xr9c9.q)=0 v(xdut.xarray.xr9c13.qb)=0 v(xdut.xarray.xr9c2.qb)=0 v(xdut.xarray.xr9c6.qb)=0 v(xdut.xarray.xr9c10.q)=0 v(xdut.xarray.xr9c14.q)=0 v(xdut.xarray.xr9c3.q)=0 v(xdut.xarray.xr9c7.q)=0 v(xdut.xarray.xr9c11.qb)=0 v(xdut.xarray.xr9c15.qb)=0
.ic v(xdut.xarray.xr10c0.q)=0 v(xdut.xarray.xr10c4.qb)=0 v(xdut.xarray.xr10c8.qb)=0 v(xdut.xarray.xr10c12.q)=0 v(xdut.xarray.xr10c1.qb)=0 v(xdut.xarray.xr10c5.q)=0 v(xdut.xarray.xr10c9.q)=0 v(xdut.xarray.xr10c13.qb)=0 v(xdut.xarray.xr10c2.qb)=0 v(xdut.xarray.xr10c6.qb)=0 v(xdut.xarray.xr10c10.q)=0 v(xdut.xarray.xr10c14.q)=0 v(xdut.xarray.xr10c3.q)=0 v(xdut.xarray.xr10c7.q)=0 v(xdut.xarray.xr10c11.qb)=0 v(xdut.xarray.xr10c15.qb)=0
.ic v(xdut.xarray.xr11c0.q)=0 v(xdut.xarray.xr11c4.qb)=0 v(xdut.xarray.xr11c8.qb)=0 v(xdut.xarray.xr11c12.q)=0 v(xdut.xarray.xr11c1.qb)=0 v(xdut.xarray.xr11c5.q)=0 v(xdut.xarray.xr11c9.q)=0 v(xdut.xarray.xr11c13.qb)=0 v(xdut.xarray.xr11c2.qb)=0 v(xdut.xarray.xr11c6.qb)=0 v(xdut.xarray.xr11c10.q)=0 v(xdut.xarray.xr11c14.q)=0 v(xdut.xarray.xr11c3.q)=0 v(xdut.xarray.xr11c7.q)=0 v(xdut.xarray.xr11c11.qb)=0 v(xdut.xarray.xr11c15.qb)=0
.ic v(xdut.xarray.xr12c0.q)=0 v(xdut.xarray.xr12c4.qb)=0 v(xdut.xarray.xr12c8.qb)=0 v(xdut.xarray.xr12c12.q)=0 v(xdut.xarray.xr12c1.qb)=0 v(xdut.xarray.xr12c5.q)=0 v(xdut.xarray.xr12c9.q)=0 v(xdut.xarray.xr12c13.qb)=0 v(xdut.xarray.xr12c2.qb)=0 v(xdut.xarray.xr12c6.qb)=0 v(xdut.xarray.xr12c10.q)=0 v(xdut.xarray.xr12c14.q)=0 v(xdut.xarray.xr12c3.q)=0 v(xdut.xarray.xr12c7.q)=0 v(xdut.xarray.xr12c11.qb)=0 v(xdut.xarray.xr12c15.qb)=0
.ic v(xdut.xarray.xr13c0.q)=0 v(xdut.xarray.xr13c4.qb)=0 v(xdut.xarray.xr13c8.qb)=0 v(xdut.xarray.xr13c12.q)=0 v(xdut.xarray.xr13c1.qb)=0 v(xdut.xarray.xr13c5.q)=0 v(xdut.xarray.xr13c9.q)=0 v(xdut.xarray.xr13c13.qb)=0 v(xdut.xarray.xr13c2.qb)=0 v(xdut.xarray.xr13c6.qb)=0 v(xdut.xarray.xr13c10.q)=0 v(xdut.xarray.xr13c14.q)=0 v(xdut.xarray.xr13c3.q)=0 v(xdut.xarray.xr13c7.q)=0 v(xdut.xarray.xr13c11.qb)=0 v(xdut.xarray.xr13c15.qb)=0
.ic v(xdut.xarray.xr14c0.q)=0 v(xdut.xarray.xr14c4.qb)=0 v(xdut.xarray.xr14c8.qb)=0 v(xdut.xarray.xr14c12.q)=0 v(xdut.xarray.xr14c1.qb)=0 v(xdut.xarray.xr14c5.q)=0 v(xdut.xarray.xr14c9.q)=0 v(xdut.xarray.xr14c13.qb)=0 v(xdut.xarray.xr14c2.qb)=0 v(xdut.xarray.xr14c6.qb)=0 v(xdut.xarray.xr14c10.q)=0 v(xdut.xarray.xr14c14.q)=0 v(xdut.xarray.xr14c3.q)=0 v(xdut.xarray.xr14c7.q)=0 v(xdut.xarray.xr14c11.qb)=0 v(xdut.xarray.xr14c15.qb)=0
.ic v(xdut.xarray.xr15c0.q)=0 v(xdut.xarray.xr15c4.qb)=0 v(xdut.xarray.xr15c8.qb)=0 v(xdut.xarray.xr15c12.q)=0 v(xdut.xarray.xr15c1.qb)=0 v(xdut.xarray.xr15c5.q)=0 v(xdut.xarray.xr15c9.q)=0 v(xdut.xarray.xr15c13.qb)=0 v(xdut.xarray.xr15c2.qb)=0 v(xdut.xarray.xr15c6.qb)=0 v(xdut.xarray.xr15c10.q)=0 v(xdut.xarray.xr15c14.q)=0 v(xdut.xarray.xr15c3.q)=0 v(xdut.xarray.xr15c7.q)=0 v(xdut.xarray.xr15c11.qb)=0 v(xdut.xarray.xr15c15.qb)=0

.tran 0.1n 95.000n
.control
save vpwr xdut.wl0 xdut.wl1 xdut.wl2 xdut.wl3 xdut.wl4 xdut.wl5 xdut.wl6 xdut.wl7 xdut.wl8 xdut.wl9 xdut.wl10 xdut.wl11 xdut.wl12 xdut.wl13 xdut.wl14 xdut.wl15 xdut.bl0 xdut.blb0 xdut.bl1 xdut.blb1 xdut.bl2 xdut.blb2 xdut.bl3 xdut.blb3 xdut.bl4 xdut.blb4 xdut.bl5 xdut.blb5 xdut.bl6 xdut.blb6 xdut.bl7 xdut.blb7 xdut.bl8 xdut.blb8 xdut.bl9 xdut.blb9 xdut.bl10 xdut.blb10 xdut.bl11 xdut.blb11 xdut.bl12 xdut.blb12 xdut.bl13 xdut.blb13 xdut.bl14 xdut.blb14 xdut.bl15 xdut.blb15 xdut.xarray.xr6c0.q xdut.xarray.xr6c1.q xdut.xarray.xr6c2.q xdut.xarray.xr6c3.q xdut.xarray.xr6c4.q xdut.xarray.xr6c5.q xdut.xarray.xr6c6.q xdut.xarray.xr6c7.q xdut.xarray.xr6c8.q xdut.xarray.xr6c9.q xdut.xarray.xr6c10.q xdut.xarray.xr6c11.q xdut.xarray.xr6c12.q xdut.xarray.xr6c13.q xdut.xarray.xr6c14.q xdut.xarray.xr6c15.q
run
let supply = v(vpwr)[0]
let half = supply/2
let stop = 94.800e-9
let period_s = 10.0000e-9
meas tran wl_r0_c3 max v(xdut.wl0) from=35.000n to=45.000n
meas tran wl_r0_c4 max v(xdut.wl0) from=45.000n to=55.000n
meas tran wl_r0_c5 max v(xdut.wl0) from=55.000n to=65.000n
meas tran wl_r0_c6 max v(xdut.wl0) from=65.000n to=75.000n
meas tran wl_r1_c3 max v(xdut.wl1) from=35.000n to=45.000n
meas tran wl_r1_c4 max v(xdut.wl1) from=45.000n to=55.000n
meas tran wl_r1_c5 max v(xdut.wl1) from=55.000n to=65.000n
meas tran wl_r1_c6 max v(xdut.wl1) from=65.000n to=75.000n
meas tran wl_r2_c3 max v(xdut.wl2) from=35.000n to=45.000n
meas tran wl_r2_c4 max v(xdut.wl2) from=45.000n to=55.000n
meas tran wl_r2_c5 max v(xdut.wl2) from=55.000n to=65.000n
meas tran wl_r2_c6 max v(xdut.wl2) from=65.000n to=75.000n
meas tran wl_r3_c3 max v(xdut.wl3) from=35.000n to=45.000n
meas tran wl_r3_c4 max v(xdut.wl3) from=45.000n to=55.000n
meas tran wl_r3_c5 max v(xdut.wl3) from=55.000n to=65.000n
meas tran wl_r3_c6 max v(xdut.wl3) from=65.000n to=75.000n
meas tran wl_r4_c3 max v(xdut.wl4) from=35.000n to=45.000n
meas tran wl_r4_c4 max v(xdut.wl4) from=45.000n to=55.000n
meas tran wl_r4_c5 max v(xdut.wl4) from=55.000n to=65.000n
meas tran wl_r4_c6 max v(xdut.wl4) from=65.000n to=75.000n
meas tran wl_r5_c3 max v(xdut.wl5) from=35.000n to=45.000n
meas tran wl_r5_c4 max v(xdut.wl5) from=45.000n to=55.000n
meas tran wl_r5_c5 max v(xdut.wl5) from=55.000n to=65.000n
meas tran wl_r5_c6 max v(xdut.wl5) from=65.000n to=75.000n
meas tran wl_r6_c3 max v(xdut.wl6) from=35.000n to=45.000n
meas tran wl_r6_c4 max v(xdut.wl6) from=45.000n to=55.000n
meas tran wl_r6_c5 max v(xdut.wl6) from=55.000n to=65.000n
meas tran wl_r6_c6 max v(xdut.wl6) from=65.000n to=75.000n
meas tran wl_r7_c3 max v(xdut.wl7) from=35.000n to=45.000n
meas tran wl_r7_c4 max v(xdut.wl7) from=45.000n to=55.000n
meas tran wl_r7_c5 max v(xdut.wl7) from=55.000n to=65.000n
meas tran wl_r7_c6 max v(xdut.wl7) from=65.000n to=75.000n
meas tran wl_r8_c3 max v(xdut.wl8) from=35.000n to=45.000n
meas tran wl_r8_c4 max v(xdut.wl8) from=45.000n to=55.000n
meas tran wl_r8_c5 max v(xdut.wl8) from=55.000n to=65.000n
meas tran wl_r8_c6 max v(xdut.wl8) from=65.000n to=75.000n
meas tran wl_r9_c3 max v(xdut.wl9) from=35.000n to=45.000n
meas tran wl_r9_c4 max v(xdut.wl9) from=45.000n to=55.000n
meas tran wl_r9_c5 max v(xdut.wl9) from=55.000n to=65.000n
meas tran wl_r9_c6 max v(xdut.wl9) from=65.000n to=75.000n
meas tran wl_r10_c3 max v(xdut.wl10) from=35.000n to=45.000n
meas tran wl_r10_c4 max v(xdut.wl10) from=45.000n to=55.000n
meas tran wl_r10_c5 max v(xdut.wl10) from=55.000n to=65.000n
meas tran wl_r10_c6 max v(xdut.wl10) from=65.000n to=75.000n
meas tran wl_r11_c3 max v(xdut.wl11) from=35.000n to=45.000n
meas tran wl_r11_c4 max v(xdut.wl11) from=45.000n to=55.000n
meas tran wl_r11_c5 max v(xdut.wl11) from=55.000n to=65.000n
meas tran wl_r11_c6 max v(xdut.wl11) from=65.000n to=75.000n
meas tran wl_r12_c3 max v(xdut.wl12) from=35.000n to=45.000n
meas tran wl_r12_c4 max v(xdut.wl12) from=45.000n to=55.000n
meas tran wl_r12_c5 max v(xdut.wl12) from=55.000n to=65.000n
meas tran wl_r12_c6 max v(xdut.wl12) from=65.000n to=75.000n
meas tran wl_r13_c3 max v(xdut.wl13) from=35.000n to=45.000n
meas tran wl_r13_c4 max v(xdut.wl13) from=45.000n to=55.000n
meas tran wl_r13_c5 max v(xdut.wl13) from=55.000n to=65.000n
meas tran wl_r13_c6 max v(xdut.wl13) from=65.000n to=75.000n
meas tran wl_r14_c3 max v(xdut.wl14) from=35.000n to=45.000n
meas tran wl_r14_c4 max v(xdut.wl14) from=45.000n to=55.000n
meas tran wl_r14_c5 max v(xdut.wl14) from=55.000n to=65.000n
meas tran wl_r14_c6 max v(xdut.wl14) from=65.000n to=75.000n
meas tran wl_r15_c3 max v(xdut.wl15) from=35.000n to=45.000n
meas tran wl_r15_c4 max v(xdut.wl15) from=45.000n to=55.000n
meas tran wl_r15_c5 max v(xdut.wl15) from=55.000n to=65.000n
meas tran wl_r15_c6 max v(xdut.wl15) from=65.000n to=75.000n
let wl_pulses = (wl_r0_c3 gt half) + (wl_r0_c4 gt half) + (wl_r0_c5 gt half) + (wl_r0_c6 gt half) + (wl_r1_c3 gt half) + (wl_r1_c4 gt half) + (wl_r1_c5 gt half) + (wl_r1_c6 gt half) + (wl_r2_c3 gt half) + (wl_r2_c4 gt half) + (wl_r2_c5 gt half) + (wl_r2_c6 gt half) + (wl_r3_c3 gt half) + (wl_r3_c4 gt half) + (wl_r3_c5 gt half) + (wl_r3_c6 gt half) + (wl_r4_c3 gt half) + (wl_r4_c4 gt half) + (wl_r4_c5 gt half) + (wl_r4_c6 gt half) + (wl_r5_c3 gt half) + (wl_r5_c4 gt half) + (wl_r5_c5 gt half) + (wl_r5_c6 gt half) + (wl_r6_c3 gt half) + (wl_r6_c4 gt half) + (wl_r6_c5 gt half) + (wl_r6_c6 gt half) + (wl_r7_c3 gt half) + (wl_r7_c4 gt half) + (wl_r7_c5 gt half) + (wl_r7_c6 gt half) + (wl_r8_c3 gt half) + (wl_r8_c4 gt half) + (wl_r8_c5 gt half) + (wl_r8_c6 gt half) + (wl_r9_c3 gt half) + (wl_r9_c4 gt half) + (wl_r9_c5 gt half) + (wl_r9_c6 gt half) + (wl_r10_c3 gt half) + (wl_r10_c4 gt half) + (wl_r10_c5 gt half) + (wl_r10_c6 gt half) + (wl_r11_c3 gt half) + (wl_r11_c4 gt half) + (wl_r11_c5 gt half) + (wl_r11_c6 gt half) + (wl_r12_c3 gt half) + (wl_r12_c4 gt half) + (wl_r12_c5 gt half) + (wl_r12_c6 gt half) + (wl_r13_c3 gt half) + (wl_r13_c4 gt half) + (wl_r13_c5 gt half) + (wl_r13_c6 gt half) + (wl_r14_c3 gt half) + (wl_r14_c4 gt half) + (wl_r14_c5 gt half) + (wl_r14_c6 gt half) + (wl_r15_c3 gt half) + (wl_r15_c4 gt half) + (wl_r15_c5 gt half) + (wl_r15_c6 gt half)
meas tran landing_on when v(xdut.wl6)=$&half rise=1 td=65.000n
meas tran landing_off when v(xdut.wl6)=$&half fall=1 td=65.000n
meas tran low_c0 max v(xdut.bl0) from=$&landing_on to=$&landing_off
meas tran low_c4 max v(xdut.blb4) from=$&landing_on to=$&landing_off
meas tran low_c8 max v(xdut.blb8) from=$&landing_on to=$&landing_off
meas tran low_c12 max v(xdut.bl12) from=$&landing_on to=$&landing_off
meas tran low_c1 max v(xdut.blb1) from=$&landing_on to=$&landing_off
meas tran low_c5 max v(xdut.bl5) from=$&landing_on to=$&landing_off
meas tran low_c9 max v(xdut.bl9) from=$&landing_on to=$&landing_off
meas tran low_c13 max v(xdut.blb13) from=$&landing_on to=$&landing_off
meas tran low_c2 max v(xdut.blb2) from=$&landing_on to=$&landing_off
meas tran low_c6 max v(xdut.blb6) from=$&landing_on to=$&landing_off
meas tran low_c10 max v(xdut.bl10) from=$&landing_on to=$&landing_off
meas tran low_c14 max v(xdut.bl14) from=$&landing_on to=$&landing_off
let low_bl_mv = vector(12)
let low_bl_mv[0] = low_c0
let low_bl_mv[1] = low_c4
let low_bl_mv[2] = low_c8
let low_bl_mv[3] = low_c12
let low_bl_mv[4] = low_c1
let low_bl_mv[5] = low_c5
let low_bl_mv[6] = low_c9
let low_bl_mv[7] = low_c13
let low_bl_mv[8] = low_c2
let low_bl_mv[9] = low_c6
let low_bl_mv[10] = low_c10
let low_bl_mv[11] = low_c14
let low_bl_mv = 1000*vecmax(low_bl_mv)
meas tran cell_c0 find v(xdut.xarray.xr6c0.q) at=$&stop
meas tran cell_c4 find v(xdut.xarray.xr6c4.q) at=$&stop
meas tran cell_c8 find v(xdut.xarray.xr6c8.q) at=$&stop
meas tran cell_c12 find v(xdut.xarray.xr6c12.q) at=$&stop
meas tran cell_c1 find v(xdut.xarray.xr6c1.q) at=$&stop
meas tran cell_c5 find v(xdut.xarray.xr6c5.q) at=$&stop
meas tran cell_c9 find v(xdut.xarray.xr6c9.q) at=$&stop
meas tran cell_c13 find v(xdut.xarray.xr6c13.q) at=$&stop
meas tran cell_c2 find v(xdut.xarray.xr6c2.q) at=$&stop
meas tran cell_c6 find v(xdut.xarray.xr6c6.q) at=$&stop
meas tran cell_c10 find v(xdut.xarray.xr6c10.q) at=$&stop
meas tran cell_c14 find v(xdut.xarray.xr6c14.q) at=$&stop
meas tran cell_c3 find v(xdut.xarray.xr6c3.q) at=$&stop
meas tran cell_c7 find v(xdut.xarray.xr6c7.q) at=$&stop
meas tran cell_c11 find v(xdut.xarray.xr6c11.q) at=$&stop
meas tran cell_c15 find v(xdut.xarray.xr6c15.q) at=$&stop
let cells_wrong = (cell_c0 gt half) + (cell_c4 lt half) + (cell_c8 lt half) + (cell_c12 gt half) + (cell_c1 lt half) + (cell_c5 gt half) + (cell_c9 gt half) + (cell_c13 lt half) + (cell_c2 lt half) + (cell_c6 lt half) + (cell_c10 gt half) + (cell_c14 gt half) + (cell_c3 gt half) + (cell_c7 gt half) + (cell_c11 lt half) + (cell_c15 lt half)
echo cells_wrong = $&cells_wrong
echo wl_pulses = $&wl_pulses
echo low_bl_mv = $&low_bl_mv
.endc
