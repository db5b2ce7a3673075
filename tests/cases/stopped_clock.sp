* parked words through a stopped clock, typed out by tests/cases/idle_stimulus.py

vclk clk_source 0 pwl(0.000n {vdd*0} 5.000n {vdd*0} 5.100n {vdd*1} 10.000n {vdd*1} 10.100n {vdd*0} 15.000n {vdd*0} 15.100n {vdd*1} 20.000n {vdd*1} 20.100n {vdd*0} 25.000n {vdd*0} 25.100n {vdd*1} 30.000n {vdd*1} 30.100n {vdd*0} 35.000n {vdd*0} 35.100n {vdd*1} 40.000n {vdd*1} 40.100n {vdd*0} 45.000n {vdd*0} 45.100n {vdd*1} 50.000n {vdd*1} 50.100n {vdd*0} 1055.000n {vdd*0} 1055.100n {vdd*1} 1060.000n {vdd*1} 1060.100n {vdd*0} 1065.000n {vdd*0} 1065.100n {vdd*1} 1070.000n {vdd*1} 1070.100n {vdd*0} 1075.000n {vdd*0} 1075.100n {vdd*1} 1080.000n {vdd*1} 1080.100n {vdd*0} 1085.000n {vdd*0} 1085.100n {vdd*1} 1090.000n {vdd*1} 1090.100n {vdd*0} 1095.000n {vdd*0} 1095.100n {vdd*1} 1100.000n {vdd*1} 1100.100n {vdd*0} 1105.000n {vdd*0} 1105.100n {vdd*1} 1110.000n {vdd*1} 1110.100n {vdd*0})
vrst_n rst_n_source 0 pwl(0.000n {vdd*0} 7.000n {vdd*0} 7.100n {vdd*1})
ven en_source 0 pwl(0.000n {vdd*0} 17.000n {vdd*0} 17.100n {vdd*1} 47.000n {vdd*1} 47.100n {vdd*0} 1057.000n {vdd*0} 1057.100n {vdd*1} 1097.000n {vdd*1} 1097.100n {vdd*0})
vwe we_source 0 pwl(0.000n {vdd*0} 17.000n {vdd*0} 17.100n {vdd*1} 47.000n {vdd*1} 47.100n {vdd*0})
vlast last_source 0 pwl(0.000n {vdd*0} 1057.000n {vdd*0} 1057.100n {vdd*1} 1097.000n {vdd*1} 1097.100n {vdd*0})
vburst_en burst_en_source 0 pwl(0.000n {vdd*1} 1057.000n {vdd*1} 1057.100n {vdd*0} 1097.000n {vdd*0} 1097.100n {vdd*1})
vaddr0 addr0_source 0 pwl(0.000n {vdd*0} 27.000n {vdd*0} 27.100n {vdd*1} 37.000n {vdd*1} 37.100n {vdd*0} 1067.000n {vdd*0} 1067.100n {vdd*1} 1077.000n {vdd*1} 1077.100n {vdd*0} 1087.000n {vdd*0} 1087.100n {vdd*1} 1097.000n {vdd*1} 1097.100n {vdd*0})
vaddr1 addr1_source 0 pwl(0.000n {vdd*0} 37.000n {vdd*0} 37.100n {vdd*1} 47.000n {vdd*1} 47.100n {vdd*0} 1077.000n {vdd*0} 1077.100n {vdd*1} 1097.000n {vdd*1} 1097.100n {vdd*0})
vaddr2 addr2_source 0 pwl(0.000n {vdd*0})
vaddr3 addr3_source 0 pwl(0.000n {vdd*0} 17.000n {vdd*0} 17.100n {vdd*1} 47.000n {vdd*1} 47.100n {vdd*0} 1057.000n {vdd*0} 1057.100n {vdd*1} 1097.000n {vdd*1} 1097.100n {vdd*0})
vaddr4 addr4_source 0 pwl(0.000n {vdd*0} 17.000n {vdd*0} 17.100n {vdd*1} 47.000n {vdd*1} 47.100n {vdd*0} 1057.000n {vdd*0} 1057.100n {vdd*1} 1097.000n {vdd*1} 1097.100n {vdd*0})
vaddr5 addr5_source 0 pwl(0.000n {vdd*0})
vdin0 din0_source 0 pwl(0.000n {vdd*0} 17.000n {vdd*0} 17.100n {vdd*1} 27.000n {vdd*1} 27.100n {vdd*0})
vdin1 din1_source 0 pwl(0.000n {vdd*0} 27.000n {vdd*0} 27.100n {vdd*1} 37.000n {vdd*1} 37.100n {vdd*0})
vdin2 din2_source 0 pwl(0.000n {vdd*0} 27.000n {vdd*0} 27.100n {vdd*1} 47.000n {vdd*1} 47.100n {vdd*0})
vdin3 din3_source 0 pwl(0.000n {vdd*0} 17.000n {vdd*0} 17.100n {vdd*1} 27.000n {vdd*1} 27.100n {vdd*0} 37.000n {vdd*0} 37.100n {vdd*1} 47.000n {vdd*1} 47.100n {vdd*0})

.ic v(xdut.xcore.xarray.xr0c0.q)=0 v(xdut.xcore.xarray.xr0c4.qb)=0 v(xdut.xcore.xarray.xr0c8.qb)=0 v(xdut.xcore.xarray.xr0c12.q)=0 v(xdut.xcore.xarray.xr0c1.qb)=0 v(xdut.xcore.xarray.xr0c5.q)=0 v(xdut.xcore.xarray.xr0c9.q)=0 v(xdut.xcore.xarray.xr0c13.qb)=0 v(xdut.xcore.xarray.xr0c2.qb)=0 v(xdut.xcore.xarray.xr0c6.qb)=0 v(xdut.xcore.xarray.xr0c10.q)=0 v(xdut.xcore.xarray.xr0c14.q)=0 v(xdut.xcore.xarray.xr0c3.qb)=0 v(xdut.xcore.xarray.xr0c7.qb)=0 v(xdut.xcore.xarray.xr0c11.q)=0 v(xdut.xcore.xarray.xr0c15.q)=0
.ic v(xdut.xcore.xarray.xr1c0.q)=0 v(xdut.xcore.xarray.xr1c4.qb)=0 v(xdut.xcore.xarray.xr1c8.qb)=0 v(xdut.xcore.xarray.xr1c12.q)=0 v(xdut.xcore.xarray.xr1c1.qb)=0 v(xdut.xcore.xarray.xr1c5.q)=0 v(xdut.xcore.xarray.xr1c9.q)=0 v(xdut.xcore.xarray.xr1c13.qb)=0 v(xdut.xcore.xarray.xr1c2.qb)=0 v(xdut.xcore.xarray.xr1c6.qb)=0 v(xdut.xcore.xarray.xr1c10.q)=0 v(xdut.xcore.xarray.xr1c14.q)=0 v(xdut.xcore.xarray.xr1c3.qb)=0 v(xdut.xcore.xarray.xr1c7.qb)=0 v(xdut.xcore.xarray.xr1c11.q)=0 v(xdut.xcore.xarray.xr1c15.q)=0
.ic v(xdut.xcore.xarray.xr2c0.q)=0 v(xdut.xcore.xarray.xr2c4.qb)=0 v(xdut.xcore.xarray.xr2c8.qb)=0 v(xdut.xcore.xarray.xr2c12.q)=0 v(xdut.xcore.xarray.xr2c1.qb)=0 v(xdut.xcore.xarray.xr2c5.q)=0 v(xdut.xcore.xarray.xr2c9.q)=0 v(xdut.xcore.xarray.xr2c13.qb)=0 v(xdut.xcore.xarray.xr2c2.qb)=0 v(xdut.xcore.xarray.xr2c6.qb)=0 v(xdut.xcore.xarray.xr2c10.q)=0 v(xdut.xcore.xarray.xr2c14.q)=0 v(xdut.xcore.xarray.xr2c3.qb)=0 v(xdut.xcore.xarray.xr2c7.qb)=0 v(xdut.xcore.xarray.xr2c11.q)=0 v(xdut.xcore.xarray.xr2c15.q)=0
.ic v(xdut.xcore.xarray.xr3c0.q)=0 v(xdut.xcore.xarray.xr3c4.qb)=0 v(xdut.xcore.xarray.xr3c8.qb)=0 v(xdut.xcore.xarray.xr3c12.q)=0 v(xdut.xcore.xarray.xr3c1.qb)=0 v(xdut.xcore.xarray.xr3c5.q)=0 v(xdut.xcore.xarray.xr3c9.q)=0 v(xdut.xcore.xarray.xr3c13.qb)=0 v(xdut.xcore.xarray.xr3c2.qb)=0 v(xdut.xcore.xarray.xr3c6.qb)=0 v(xdut.xcore.xarray.xr3c10.q)=0 v(xdut.xcore.xarray.xr3c14.q)=0 v(xdut.xcore.xarray.xr3c3.qb)=0 v(xdut.xcore.xarray.xr3c7.qb)=0 v(xdut.xcore.xarray.xr3c11.q)=0 v(xdut.xcore.xarray.xr3c15.q)=0
.ic v(xdut.xcore.xarray.xr4c0.q)=0 v(xdut.xcore.xarray.xr4c4.qb)=0 v(xdut.xcore.xarray.xr4c8.qb)=0 v(xdut.xcore.xarray.xr4c12.q)=0 v(xdut.xcore.xarray.xr4c1.qb)=0 v(xdut.xcore.xarray.xr4c5.q)=0 v(xdut.xcore.xarray.xr4c9.q)=0 v(xdut.xcore.xarray.xr4c13.qb)=0 v(xdut.xcore.xarray.xr4c2.qb)=0 v(xdut.xcore.xarray.xr4c6.qb)=0 v(xdut.xcore.xarray.xr4c10.q)=0 v(xdut.xcore.xarray.xr4c14.q)=0 v(xdut.xcore.xarray.xr4c3.qb)=0 v(xdut.xcore.xarray.xr4c7.qb)=0 v(xdut.xcore.xarray.xr4c11.q)=0 v(xdut.xcore.xarray.xr4c15.q)=0
.ic v(xdut.xcore.xarray.xr5c0.q)=0 v(xdut.xcore.xarray.xr5c4.qb)=0 v(xdut.xcore.xarray.xr5c8.qb)=0 v(xdut.xcore.xarray.xr5c12.q)=0 v(xdut.xcore.xarray.xr5c1.qb)=0 v(xdut.xcore.xarray.xr5c5.q)=0 v(xdut.xcore.xarray.xr5c9.q)=0 v(xdut.xcore.xarray.xr5c13.qb)=0 v(xdut.xcore.xarray.xr5c2.qb)=0 v(xdut.xcore.xarray.xr5c6.qb)=0 v(xdut.xcore.xarray.xr5c10.q)=0 v(xdut.xcore.xarray.xr5c14.q)=0 v(xdut.xcore.xarray.xr5c3.qb)=0 v(xdut.xcore.xarray.xr5c7.qb)=0 v(xdut.xcore.xarray.xr5c11.q)=0 v(xdut.xcore.xarray.xr5c15.q)=0
.ic v(xdut.xcore.xarray.xr6c0.q)=0 v(xdut.xcore.xarray.xr6c4.qb)=0 v(xdut.xcore.xarray.xr6c8.qb)=0 v(xdut.xcore.xarray.xr6c12.q)=0 v(xdut.xcore.xarray.xr6c1.qb)=0 v(xdut.xcore.xarray.xr6c5.q)=0 v(xdut.xcore.xarray.xr6c9.q)=0 v(xdut.xcore.xarray.xr6c13.qb)=0 v(xdut.xcore.xarray.xr6c2.qb)=0 v(xdut.xcore.xarray.xr6c6.qb)=0 v(xdut.xcore.xarray.xr6c10.q)=0 v(xdut.xcore.xarray.xr6c14.q)=0 v(xdut.xcore.xarray.xr6c3.q)=0 v(xdut.xcore.xarray.xr6c7.q)=0 v(xdut.xcore.xarray.xr6c11.qb)=0 v(xdut.xcore.xarray.xr6c15.qb)=0
.ic v(xdut.xcore.xarray.xr7c0.q)=0 v(xdut.xcore.xarray.xr7c4.qb)=0 v(xdut.xcore.xarray.xr7c8.qb)=0 v(xdut.xcore.xarray.xr7c12.q)=0 v(xdut.xcore.xarray.xr7c1.qb)=0 v(xdut.xcore.xarray.xr7c5.q)=0 v(xdut.xcore.xarray.xr7c9.q)=0 v(xdut.xcore.xarray.xr7c13.qb)=0 v(xdut.xcore.xarray.xr7c2.qb)=0 v(xdut.xcore.xarray.xr7c6.qb)=0 v(xdut.xcore.xarray.xr7c10.q)=0 v(xdut.xcore.xarray.xr7c14.q)=0 v(xdut.xcore.xarray.xr7c3.qb)=0 v(xdut.xcore.xarray.xr7c7.qb)=0 v(xdut.xcore.xarray.xr7c11.q)=0 v(xdut.xcore.xarray.xr7c15.q)=0
.ic v(xdut.xcore.xarray.xr8c0.q)=0 v(xdut.xcore.xarray.xr8c4.qb)=0 v(xdut.xcore.xarray.xr8c8.qb)=0 v(xdut.xcore.xarray.xr8c12.q)=0 v(xdut.xcore.xarray.xr8c1.qb)=0 v(xdut.xcore.xarray.xr8c5.q)=0 v(xdut.xcore.xarray.xr8c9.q)=0 v(xdut.xcore.xarray.xr8c13.qb)=0 v(xdut.xcore.xarray.xr8c2.qb)=0 v(xdut.xcore.xarray.xr8c6.qb)=0 v(xdut.xcore.xarray.xr8c10.q)=0 v(xdut.xcore.xarray.xr8c14.q)=0 v(xdut.xcore.xarray.xr8c3.qb)=0 v(xdut.xcore.xarray.xr8c7.qb)=0 v(xdut.xcore.xarray.xr8c11.q)=0 v(xdut.xcore.xarray.xr8c15.q)=0
.ic v(xdut.xcore.xarray.xr9c0.q)=0 v(xdut.xcore.xarray.xr9c4.qb)=0 v(xdut.xcore.xarray.xr9c8.qb)=0 v(xdut.xcore.xarray.xr9c12.q)=0 v(xdut.xcore.xarray.xr9c1.qb)=0 v(xdut.xcore.xarray.xr9c5.q)=0 v(xdut.xcore.xarray.xr9c9.q)=0 v(xdut.xcore.xarray.xr9c13.qb)=0 v(xdut.xcore.xarray.xr9c2.qb)=0 v(xdut.xcore.xarray.xr9c6.qb)=0 v(xdut.xcore.xarray.xr9c10.q)=0 v(xdut.xcore.xarray.xr9c14.q)=0 v(xdut.xcore.xarray.xr9c3.qb)=0 v(xdut.xcore.xarray.xr9c7.qb)=0 v(xdut.xcore.xarray.xr9c11.q)=0 v(xdut.xcore.xarray.xr9c15.q)=0
.ic v(xdut.xcore.xarray.xr10c0.q)=0 v(xdut.xcore.xarray.xr10c4.qb)=0 v(xdut.xcore.xarray.xr10c8.qb)=0 v(xdut.xcore.xarray.xr10c12.q)=0 v(xdut.xcore.xarray.xr10c1.qb)=0 v(xdut.xcore.xarray.xr10c5.q)=0 v(xdut.xcore.xarray.xr10c9.q)=0 v(xdut.xcore.xarray.xr10c13.qb)=0 v(xdut.xcore.xarray.xr10c2.qb)=0 v(xdut.xcore.xarray.xr10c6.qb)=0 v(xdut.xcore.xarray.xr10c10.q)=0 v(xdut.xcore.xarray.xr10c14.q)=0 v(xdut.xcore.xarray.xr10c3.qb)=0 v(xdut.xcore.xarray.xr10c7.qb)=0 v(xdut.xcore.xarray.xr10c11.q)=0 v(xdut.xcore.xarray.xr10c15.q)=0
.ic v(xdut.xcore.xarray.xr11c0.q)=0 v(xdut.xcore.xarray.xr11c4.qb)=0 v(xdut.xcore.xarray.xr11c8.qb)=0 v(xdut.xcore.xarray.xr11c12.q)=0 v(xdut.xcore.xarray.xr11c1.qb)=0 v(xdut.xcore.xarray.xr11c5.q)=0 v(xdut.xcore.xarray.xr11c9.q)=0 v(xdut.xcore.xarray.xr11c13.qb)=0 v(xdut.xcore.xarray.xr11c2.qb)=0 v(xdut.xcore.xarray.xr11c6.qb)=0 v(xdut.xcore.xarray.xr11c10.q)=0 v(xdut.xcore.xarray.xr11c14.q)=0 v(xdut.xcore.xarray.xr11c3.qb)=0 v(xdut.xcore.xarray.xr11c7.qb)=0 v(xdut.xcore.xarray.xr11c11.q)=0 v(xdut.xcore.xarray.xr11c15.q)=0
.ic v(xdut.xcore.xarray.xr12c0.q)=0 v(xdut.xcore.xarray.xr12c4.qb)=0 v(xdut.xcore.xarray.xr12c8.qb)=0 v(xdut.xcore.xarray.xr12c12.q)=0 v(xdut.xcore.xarray.xr12c1.qb)=0 v(xdut.xcore.xarray.xr12c5.q)=0 v(xdut.xcore.xarray.xr12c9.q)=0 v(xdut.xcore.xarray.xr12c13.qb)=0 v(xdut.xcore.xarray.xr12c2.qb)=0 v(xdut.xcore.xarray.xr12c6.qb)=0 v(xdut.xcore.xarray.xr12c10.q)=0 v(xdut.xcore.xarray.xr12c14.q)=0 v(xdut.xcore.xarray.xr12c3.qb)=0 v(xdut.xcore.xarray.xr12c7.qb)=0 v(xdut.xcore.xarray.xr12c11.q)=0 v(xdut.xcore.xarray.xr12c15.q)=0
.ic v(xdut.xcore.xarray.xr13c0.q)=0 v(xdut.xcore.xarray.xr13c4.qb)=0 v(xdut.xcore.xarray.xr13c8.qb)=0 v(xdut.xcore.xarray.xr13c12.q)=0 v(xdut.xcore.xarray.xr13c1.qb)=0 v(xdut.xcore.xarray.xr13c5.q)=0 v(xdut.xcore.xarray.xr13c9.q)=0 v(xdut.xcore.xarray.xr13c13.qb)=0 v(xdut.xcore.xarray.xr13c2.qb)=0 v(xdut.xcore.xarray.xr13c6.qb)=0 v(xdut.xcore.xarray.xr13c10.q)=0 v(xdut.xcore.xarray.xr13c14.q)=0 v(xdut.xcore.xarray.xr13c3.qb)=0 v(xdut.xcore.xarray.xr13c7.qb)=0 v(xdut.xcore.xarray.xr13c11.q)=0 v(xdut.xcore.xarray.xr13c15.q)=0
.ic v(xdut.xcore.xarray.xr14c0.q)=0 v(xdut.xcore.xarray.xr14c4.qb)=0 v(xdut.xcore.xarray.xr14c8.qb)=0 v(xdut.xcore.xarray.xr14c12.q)=0 v(xdut.xcore.xarray.xr14c1.qb)=0 v(xdut.xcore.xarray.xr14c5.q)=0 v(xdut.xcore.xarray.xr14c9.q)=0 v(xdut.xcore.xarray.xr14c13.qb)=0 v(xdut.xcore.xarray.xr14c2.qb)=0 v(xdut.xcore.xarray.xr14c6.qb)=0 v(xdut.xcore.xarray.xr14c10.q)=0 v(xdut.xcore.xarray.xr14c14.q)=0 v(xdut.xcore.xarray.xr14c3.qb)=0 v(xdut.xcore.xarray.xr14c7.qb)=0 v(xdut.xcore.xarray.xr14c11.q)=0 v(xdut.xcore.xarray.xr14c15.q)=0
.ic v(xdut.xcore.xarray.xr15c0.q)=0 v(xdut.xcore.xarray.xr15c4.qb)=0 v(xdut.xcore.xarray.xr15c8.qb)=0 v(xdut.xcore.xarray.xr15c12.q)=0 v(xdut.xcore.xarray.xr15c1.qb)=0 v(xdut.xcore.xarray.xr15c5.q)=0 v(xdut.xcore.xarray.xr15c9.q)=0 v(xdut.xcore.xarray.xr15c13.qb)=0 v(xdut.xcore.xarray.xr15c2.qb)=0 v(xdut.xcore.xarray.xr15c6.qb)=0 v(xdut.xcore.xarray.xr15c10.q)=0 v(xdut.xcore.xarray.xr15c14.q)=0 v(xdut.xcore.xarray.xr15c3.qb)=0 v(xdut.xcore.xarray.xr15c7.qb)=0 v(xdut.xcore.xarray.xr15c11.q)=0 v(xdut.xcore.xarray.xr15c15.q)=0

.tran 0.1n 1115.000n
.control
* Lift the step limit of tstep so that the stopped clock is crossed in long steps.
set nostepsizelimit
save xdut.xcore.sae xdut.xcore.pcb dout0 dout1 dout2 dout3 xdut.xcore.xslice0.dl xdut.xcore.xslice0.dlb xdut.xcore.xslice1.dl xdut.xcore.xslice1.dlb xdut.xcore.xslice2.dl xdut.xcore.xslice2.dlb xdut.xcore.xslice3.dl xdut.xcore.xslice3.dlb xdut.xcore.blb0 xdut.xcore.bl4 xdut.xcore.bl8 xdut.xcore.blb12 xdut.xcore.bl1 xdut.xcore.blb5 xdut.xcore.blb9 xdut.xcore.bl13 xdut.xcore.bl2 xdut.xcore.bl6 xdut.xcore.blb10 xdut.xcore.blb14
run
let sae = v(xdut.xcore.sae)
let pcb = v(xdut.xcore.pcb)
let dl0 = v(xdut.xcore.xslice0.dl)
let dlb0 = v(xdut.xcore.xslice0.dlb)
let dl1 = v(xdut.xcore.xslice1.dl)
let dlb1 = v(xdut.xcore.xslice1.dlb)
let dl2 = v(xdut.xcore.xslice2.dl)
let dlb2 = v(xdut.xcore.xslice2.dlb)
let dl3 = v(xdut.xcore.xslice3.dl)
let dlb3 = v(xdut.xcore.xslice3.dlb)
let blb0 = v(xdut.xcore.blb0)
let bl4 = v(xdut.xcore.bl4)
let bl8 = v(xdut.xcore.bl8)
let blb12 = v(xdut.xcore.blb12)
let bl1 = v(xdut.xcore.bl1)
let blb5 = v(xdut.xcore.blb5)
let blb9 = v(xdut.xcore.blb9)
let bl13 = v(xdut.xcore.bl13)
let bl2 = v(xdut.xcore.bl2)
let bl6 = v(xdut.xcore.bl6)
let blb10 = v(xdut.xcore.blb10)
let blb14 = v(xdut.xcore.blb14)
set wr_singlescale
set wr_vecnames
wrdata stopped_clock.dat sae pcb dl0 dlb0 dl1 dlb1 dl2 dlb2 dl3 dlb3 dout0 dout1 dout2 dout3 blb0 bl4 bl8 blb12 bl1 blb5 blb9 bl13 bl2 bl6 blb10 blb14
.endc
