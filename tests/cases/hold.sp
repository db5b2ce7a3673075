* held-read stimulus and measures, typed out by tests/cases/stimulus.py

.param period=10.0000n stop_time=75.000n
vclk clk_source 0 pulse(0 {vdd} 5.0n 0.1n 0.1n 4.9000n 10.0000n)
vrst_n rst_n_source 0 pwl(0.000n {vdd*0} 7.000n {vdd*0} 7.100n {vdd*1})
ven en_source 0 pwl(0.000n {vdd*0} 17.000n {vdd*0} 17.100n {vdd*1} 57.000n {vdd*1} 57.100n {vdd*0})
vwe we_source 0 pwl(0.000n {vdd*0})
vlast last_source 0 pwl(0.000n {vdd*0} 17.000n {vdd*0} 17.100n {vdd*1} 57.000n {vdd*1} 57.100n {vdd*0})
vburst_en burst_en_source 0 pwl(0.000n {vdd*1})
vaddr0 addr0_source 0 pwl(0.000n {vdd*0} 27.000n {vdd*0} 27.100n {vdd*1} 37.000n {vdd*1} 37.100n {vdd*0} 47.000n {vdd*0} 47.100n {vdd*1} 57.000n {vdd*1} 57.100n {vdd*0})
vaddr1 addr1_source 0 pwl(0.000n {vdd*0} 37.000n {vdd*0} 37.100n {vdd*1} 57.000n {vdd*1} 57.100n {vdd*0})
vaddr2 addr2_source 0 pwl(0.000n {vdd*0})
vaddr3 addr3_source 0 pwl(0.000n {vdd*0})
vaddr4 addr4_source 0 pwl(0.000n {vdd*0} 17.000n {vdd*0} 17.100n {vdd*1} 57.000n {vdd*1} 57.100n {vdd*0})
vaddr5 addr5_source 0 pwl(0.000n {vdd*0})
vdin0 din0_source 0 pwl(0.000n {vdd*0})
vdin1 din1_source 0 pwl(0.000n {vdd*0})
vdin2 din2_source 0 pwl(0.000n {vdd*0})
vdin3 din3_source 0 pwl(0.000n {vdd*0})

.ic v(xdut.xcore.xarray.xr0c0.qb)=0 v(xdut.xcore.xarray.xr0c4.q)=0 v(xdut.xcore.xarray.xr0c8.q)=0 v(xdut.xcore.xarray.xr0c12.qb)=0 v(xdut.xcore.xarray.xr0c1.q)=0 v(xdut.xcore.xarray.xr0c5.qb)=0 v(xdut.xcore.xarray.xr0c9.qb)=0 v(xdut.xcore.xarray.xr0c13.q)=0 v(xdut.xcore.xarray.xr0c2.q)=0 v(xdut.xcore.xarray.xr0c6.q)=0 v(xdut.xcore.xarray.xr0c10.qb)=0 v(xdut.xcore.xarray.xr0c14.qb)=0 v(xdut.xcore.xarray.xr0c3.qb)=0 v(xdut.xcore.xarray.xr0c7.qb)=0 v(xdut.xcore.xarray.xr0c11.q)=0 v(xdut.xcore.xarray.xr0c15.q)=0
.ic v(xdut.xcore.xarray.xr1c0.qb)=0 v(xdut.xcore.xarray.xr1c4.q)=0 v(xdut.xcore.xarray.xr1c8.q)=0 v(xdut.xcore.xarray.xr1c12.qb)=0 v(xdut.xcore.xarray.xr1c1.q)=0 v(xdut.xcore.xarray.xr1c5.qb)=0 v(xdut.xcore.xarray.xr1c9.qb)=0 v(xdut.xcore.xarray.xr1c13.q)=0 v(xdut.xcore.xarray.xr1c2.q)=0 v(xdut.xcore.xarray.xr1c6.q)=0 v(xdut.xcore.xarray.xr1c10.qb)=0 v(xdut.xcore.xarray.xr1c14.qb)=0 v(xdut.xcore.xarray.xr1c3.qb)=0 v(xdut.xcore.xarray.xr1c7.qb)=0 v(xdut.xcore.xarray.xr1c11.q)=0 v(xdut.xcore.xarray.xr1c15.q)=0
.ic v(xdut.xcore.xarray.xr2c0.qb)=0 v(xdut.xcore.xarray.xr2c4.q)=0 v(xdut.xcore.xarray.xr2c8.q)=0 v(xdut.xcore.xarray.xr2c12.qb)=0 v(xdut.xcore.xarray.xr2c1.q)=0 v(xdut.xcore.xarray.xr2c5.qb)=0 v(xdut.xcore.xarray.xr2c9.qb)=0 v(xdut.xcore.xarray.xr2c13.q)=0 v(xdut.xcore.xarray.xr2c2.q)=0 v(xdut.xcore.xarray.xr2c6.q)=0 v(xdut.xcore.xarray.xr2c10.qb)=0 v(xdut.xcore.xarray.xr2c14.qb)=0 v(xdut.xcore.xarray.xr2c3.qb)=0 v(xdut.xcore.xarray.xr2c7.qb)=0 v(xdut.xcore.xarray.xr2c11.q)=0 v(xdut.xcore.xarray.xr2c15.q)=0
.ic v(xdut.xcore.xarray.xr3c0.qb)=0 v(xdut.xcore.xarray.xr3c4.q)=0 v(xdut.xcore.xarray.xr3c8.q)=0 v(xdut.xcore.xarray.xr3c12.qb)=0 v(xdut.xcore.xarray.xr3c1.q)=0 v(xdut.xcore.xarray.xr3c5.qb)=0 v(xdut.xcore.xarray.xr3c9.qb)=0 v(xdut.xcore.xarray.xr3c13.q)=0 v(xdut.xcore.xarray.xr3c2.q)=0 v(xdut.xcore.xarray.xr3c6.q)=0 v(xdut.xcore.xarray.xr3c10.qb)=0 v(xdut.xcore.xarray.xr3c14.qb)=0 v(xdut.xcore.xarray.xr3c3.qb)=0 v(xdut.xcore.xarray.xr3c7.qb)=0 v(xdut.xcore.xarray.xr3c11.q)=0 v(xdut.xcore.xarray.xr3c15.q)=0
.ic v(xdut.xcore.xarray.xr4c0.q)=0 v(xdut.xcore.xarray.xr4c4.qb)=0 v(xdut.xcore.xarray.xr4c8.qb)=0 v(xdut.xcore.xarray.xr4c12.q)=0 v(xdut.xcore.xarray.xr4c1.qb)=0 v(xdut.xcore.xarray.xr4c5.q)=0 v(xdut.xcore.xarray.xr4c9.q)=0 v(xdut.xcore.xarray.xr4c13.qb)=0 v(xdut.xcore.xarray.xr4c2.qb)=0 v(xdut.xcore.xarray.xr4c6.qb)=0 v(xdut.xcore.xarray.xr4c10.q)=0 v(xdut.xcore.xarray.xr4c14.q)=0 v(xdut.xcore.xarray.xr4c3.q)=0 v(xdut.xcore.xarray.xr4c7.q)=0 v(xdut.xcore.xarray.xr4c11.qb)=0 v(xdut.xcore.xarray.xr4c15.qb)=0
.ic v(xdut.xcore.xarray.xr5c0.qb)=0 v(xdut.xcore.xarray.xr5c4.q)=0 v(xdut.xcore.xarray.xr5c8.q)=0 v(xdut.xcore.xarray.xr5c12.qb)=0 v(xdut.xcore.xarray.xr5c1.q)=0 v(xdut.xcore.xarray.xr5c5.qb)=0 v(xdut.xcore.xarray.xr5c9.qb)=0 v(xdut.xcore.xarray.xr5c13.q)=0 v(xdut.xcore.xarray.xr5c2.q)=0 v(xdut.xcore.xarray.xr5c6.q)=0 v(xdut.xcore.xarray.xr5c10.qb)=0 v(xdut.xcore.xarray.xr5c14.qb)=0 v(xdut.xcore.xarray.xr5c3.qb)=0 v(xdut.xcore.xarray.xr5c7.qb)=0 v(xdut.xcore.xarray.xr5c11.q)=0 v(xdut.xcore.xarray.xr5c15.q)=0
.ic v(xdut.xcore.xarray.xr6c0.qb)=0 v(xdut.xcore.xarray.xr6c4.q)=0 v(xdut.xcore.xarray.xr6c8.q)=0 v(xdut.xcore.xarray.xr6c12.qb)=0 v(xdut.xcore.xarray.xr6c1.q)=0 v(xdut.xcore.xarray.xr6c5.qb)=0 v(xdut.xcore.xarray.xr6c9.qb)=0 v(xdut.xcore.xarray.xr6c13.q)=0 v(xdut.xcore.xarray.xr6c2.q)=0 v(xdut.xcore.xarray.xr6c6.q)=0 v(xdut.xcore.xarray.xr6c10.qb)=0 v(xdut.xcore.xarray.xr6c14.qb)=0 v(xdut.xcore.xarray.xr6c3.qb)=0 v(xdut.xcore.xarray.xr6c7.qb)=0 v(xdut.xcore.xarray.xr6c11.q)=0 v(xdut.xcore.xarray.xr6c15.q)=0
.ic v(xdut.xcore.xarray.xr7c0.qb)=0 v(xdut.xcore.xarray.xr7c4.q)=0 v(xdut.xcore.xarray.xr7c8.q)=0 v(xdut.xcore.xarray.xr7c12.qb)=0 v(xdut.xcore.xarray.xr7c1.q)=0 v(xdut.xcore.xarray.xr7c5.qb)=0 v(xdut.xcore.xarray.xr7c9.qb)=0 v(xdut.xcore.xarray.xr7c13.q)=0 v(xdut.xcore.xarray.xr7c2.q)=0 v(xdut.xcore.xarray.xr7c6.q)=0 v(xdut.xcore.xarray.xr7c10.qb)=0 v(xdut.xcore.xarray.xr7c14.qb)=0 v(xdut.xcore.xarray.xr7c3.qb)=0 v(xdut.xcore.xarray.xr7c7.qb)=0 v(xdut.xcore.xarray.xr7c11.q)=0 v(xdut.xcore.xarray.xr7c15.q)=0
.ic v(xdut.xcore.xarray.xr8c0.qb)=0 v(xdut.xcore.xarray.xr8c4.q)=0 v(xdut.xcore.xarray.xr8c8.q)=0 v(xdut.xcore.xarray.xr8c12.qb)=0 v(xdut.xcore.xarray.xr8c1.q)=0 v(xdut.xcore.xarray.xr8c5.qb)=0 v(xdut.xcore.xarray.xr8c9.qb)=0 v(xdut.xcore.xarray.xr8c13.q)=0 v(xdut.xcore.xarray.xr8c2.q)=0 v(xdut.xcore.xarray.xr8c6.q)=0 v(xdut.xcore.xarray.xr8c10.qb)=0 v(xdut.xcore.xarray.xr8c14.qb)=0 v(xdut.xcore.xarray.xr8c3.qb)=0 v(xdut.xcore.xarray.xr8c7.qb)=0 v(xdut.xcore.xarray.xr8c11.q)=0 v(xdut.xcore.xarray.xr8c15.q)=0
.ic v(xdut.xcore.xarray.xr9c0.qb)=0 v(xdut.xcore.xarray.xr9c4.q)=0 v(xdut.xcore.xarray.xr9c8.q)=0 v(xdut.xcore.xarray.xr9c12.qb)=0 v(xdut.xcore.xarray.xr9c1.q)=0 v(xdut.xcore.xarray.xr9c5.qb)=0 v(xdut.xcore.xarray.xr9c9.qb)=0 v(xdut.xcore.xarray.xr9c13.q)=0 v(xdut.xcore.xarray.xr9c2.q)=0 v(xdut.xcore.xarray.xr9c6.q)=0 v(xdut.xcore.xarray.xr9c10.qb)=0 v(xdut.xcore.xarray.xr9c14.qb)=0 v(xdut.xcore.xarray.xr9c3.qb)=0 v(xdut.xcore.xarray.xr9c7.qb)=0 v(xdut.xcore.xarray.xr9c11.q)=0 v(xdut.xcore.xarray.xr9c15.q)=0
.ic v(xdut.xcore.xarray.xr10c0.qb)=0 v(xdut.xcore.xarray.xr10c4.q)=0 v(xdut.xcore.xarray.xr10c8.q)=0 v(xdut.xcore.xarray.xr10c12.qb)=0 v(xdut.xcore.xarray.xr10c1.q)=0 v(xdut.xcore.xarray.xr10c5.qb)=0 v(xdut.xcore.xarray.xr10c9.qb)=0 v(xdut.xcore.xarray.xr10c13.q)=0 v(xdut.xcore.xarray.xr10c2.q)=0 v(xdut.xcore.xarray.xr10c6.q)=0 v(xdut.xcore.xarray.xr10c10.qb)=0 v(xdut.xcore.xarray.xr10c14.qb)=0 v(xdut.xcore.xarray.xr10c3.qb)=0 v(xdut.xcore.xarray.xr10c7.qb)=0 v(xdut.xcore.xarray.xr10c11.q)=0 v(xdut.xcore.xarray.xr10c15.q)=0
.ic v(xdut.xcore.xarray.xr11c0.qb)=0 v(xdut.xcore.xarray.xr11c4.q)=0 v(xdut.xcore.xarray.xr11c8.q)=0 v(xdut.xcore.xarray.xr11c12.qb)=0 v(xdut.xcore.xarray.xr11c1.q)=0 v(xdut.xcore.xarray.xr11c5.qb)=0 v(xdut.xcore.xarray.xr11c9.qb)=0 v(xdut.xcore.xarray.xr11c13.q)=0 v(xdut.xcore.xarray.xr11c2.q)=0 v(xdut.xcore.xarray.xr11c6.q)=0 v(xdut.xcore.xarray.xr11c10.qb)=0 v(xdut.xcore.xarray.xr11c14.qb)=0 v(xdut.xcore.xarray.xr11c3.qb)=0 v(xdut.xcore.xarray.xr11c7.qb)=0 v(xdut.xcore.xarray.xr11c11.q)=0 v(xdut.xcore.xarray.xr11c15.q)=0
.ic v(xdut.xcore.xarray.xr12c0.qb)=0 v(xdut.xcore.xarray.xr12c4.q)=0 v(xdut.xcore.xarray.xr12c8.q)=0 v(xdut.xcore.xarray.xr12c12.qb)=0 v(xdut.xcore.xarray.xr12c1.q)=0 v(xdut.xcore.xarray.xr12c5.qb)=0 v(xdut.xcore.xarray.xr12c9.qb)=0 v(xdut.xcore.xarray.xr12c13.q)=0 v(xdut.xcore.xarray.xr12c2.q)=0 v(xdut.xcore.xarray.xr12c6.q)=0 v(xdut.xcore.xarray.xr12c10.qb)=0 v(xdut.xcore.xarray.xr12c14.qb)=0 v(xdut.xcore.xarray.xr12c3.qb)=0 v(xdut.xcore.xarray.xr12c7.qb)=0 v(xdut.xcore.xarray.xr12c11.q)=0 v(xdut.xcore.xarray.xr12c15.q)=0
.ic v(xdut.xcore.xarray.xr13c0.qb)=0 v(xdut.xcore.xarray.xr13c4.q)=0 v(xdut.xcore.xarray.xr13c8.q)=0 v(xdut.xcore.xarray.xr13c12.qb)=0 v(xdut.xcore.xarray.xr13c1.q)=0 v(xdut.xcore.xarray.xr13c5.qb)=0 v(xdut.xcore.xarray.xr13c9.qb)=0 v(xdut.xcore.xarray.xr13c13.q)=0 v(xdut.xcore.xarray.xr13c2.q)=0 v(xdut.xcore.xarray.xr13c6.q)=0 v(xdut.xcore.xarray.xr13c10.qb)=0 v(xdut.xcore.xarray.xr13c14.qb)=0 v(xdut.xcore.xarray.xr13c3.qb)=0 v(xdut.xcore.xarray.xr13c7.qb)=0 v(xdut.xcore.xarray.xr13c11.q)=0 v(xdut.xcore.xarray.xr13c15.q)=0
.ic v(xdut.xcore.xarray.xr14c0.qb)=0 v(xdut.xcore.xarray.xr14c4.q)=0 v(xdut.xcore.xarray.xr14c8.q)=0 v(xdut.xcore.xarray.xr14c12.qb)=0 v(xdut.xcore.xarray.xr14c1.q)=0 v(xdut.xcore.xarray.xr14c5.qb)=0 v(xdut.xcore.xarray.xr14c9.qb)=0 v(xdut.xcore.xarray.xr14c13.q)=0 v(xdut.xcore.xarray.xr14c2.q)=0 v(xdut.xcore.xarray.xr14c6.q)=0 v(xdut.xcore.xarray.xr14c10.qb)=0 v(xdut.xcore.xarray.xr14c14.qb)=0 v(xdut.xcore.xarray.xr14c3.qb)=0 v(xdut.xcore.xarray.xr14c7.qb)=0 v(xdut.xcore.xarray.xr14c11.q)=0 v(xdut.xcore.xarray.xr14c15.q)=0
.ic v(xdut.xcore.xarray.xr15c0.qb)=0 v(xdut.xcore.xarray.xr15c4.q)=0 v(xdut.xcore.xarray.xr15c8.q)=0 v(xdut.xcore.xarray.xr15c12.qb)=0 v(xdut.xcore.xarray.xr15c1.q)=0 v(xdut.xcore.xarray.xr15c5.qb)=0 v(xdut.xcore.xarray.xr15c9.qb)=0 v(xdut.xcore.xarray.xr15c13.q)=0 v(xdut.xcore.xarray.xr15c2.q)=0 v(xdut.xcore.xarray.xr15c6.q)=0 v(xdut.xcore.xarray.xr15c10.qb)=0 v(xdut.xcore.xarray.xr15c14.qb)=0 v(xdut.xcore.xarray.xr15c3.qb)=0 v(xdut.xcore.xarray.xr15c7.qb)=0 v(xdut.xcore.xarray.xr15c11.q)=0 v(xdut.xcore.xarray.xr15c15.q)=0

.tran 0.1n 75.000n
.control
save vpwr xdut.xcore.sae xdut.xcore.xslice0.dl xdut.xcore.xslice0.dlb xdut.xcore.xslice1.dl xdut.xcore.xslice1.dlb xdut.xcore.xslice2.dl xdut.xcore.xslice2.dlb xdut.xcore.xslice3.dl xdut.xcore.xslice3.dlb xdut.xcore.sel0 xdut.xcore.sel1 xdut.xcore.sel2 xdut.xcore.sel3
run
let supply = v(vpwr)[0]
let half = supply/2
let stop = 74.800e-9
let period_s = 10.0000e-9
let dline0 = v(xdut.xcore.xslice0.dl) - v(xdut.xcore.xslice0.dlb)
let dline1 = v(xdut.xcore.xslice1.dl) - v(xdut.xcore.xslice1.dlb)
let dline2 = v(xdut.xcore.xslice2.dl) - v(xdut.xcore.xslice2.dlb)
let dline3 = v(xdut.xcore.xslice3.dl) - v(xdut.xcore.xslice3.dlb)
meas tran sense_c5 when v(xdut.xcore.sae)=$&half rise=1 from=55.000n to=65.000n
meas tran raw_held_c5_b0 find dline0 at=$&sense_c5
let held_c5_b0 = -1*raw_held_c5_b0
meas tran raw_held_c5_b1 find dline1 at=$&sense_c5
let held_c5_b1 = -1*raw_held_c5_b1
meas tran raw_held_c5_b2 find dline2 at=$&sense_c5
let held_c5_b2 = 1*raw_held_c5_b2
meas tran raw_held_c5_b3 find dline3 at=$&sense_c5
let held_c5_b3 = 1*raw_held_c5_b3
let dv4_mv_0 = held_c5_b0
let dv4_mv_1 = (held_c5_b1 lt dv4_mv_0)*held_c5_b1 + (held_c5_b1 ge dv4_mv_0)*dv4_mv_0
let dv4_mv_2 = (held_c5_b2 lt dv4_mv_1)*held_c5_b2 + (held_c5_b2 ge dv4_mv_1)*dv4_mv_1
let dv4_mv_3 = (held_c5_b3 lt dv4_mv_2)*held_c5_b3 + (held_c5_b3 ge dv4_mv_2)*dv4_mv_2
let dv4_mv = 1000*dv4_mv_3
let sel_closed = 0.2*supply
let sel_any_0 = v(xdut.xcore.sel0)
let sel_any_1 = (v(xdut.xcore.sel1) gt sel_any_0)*v(xdut.xcore.sel1) + (v(xdut.xcore.sel1) le sel_any_0)*sel_any_0
let sel_any_2 = (v(xdut.xcore.sel2) gt sel_any_1)*v(xdut.xcore.sel2) + (v(xdut.xcore.sel2) le sel_any_1)*sel_any_1
let sel_any_3 = (v(xdut.xcore.sel3) gt sel_any_2)*v(xdut.xcore.sel3) + (v(xdut.xcore.sel3) le sel_any_2)*sel_any_2
let sel_any = 1*sel_any_3
meas tran sel_down_c3 when sel_any=$&sel_closed fall=LAST from=35.000n to=45.000n
meas tran sae_up_c3 when v(xdut.xcore.sae)=$&half rise=1 from=35.000n to=45.000n
let sel_to_sae_c3 = sae_up_c3 - sel_down_c3
meas tran sel_down_c4 when sel_any=$&sel_closed fall=LAST from=45.000n to=55.000n
meas tran sae_up_c4 when v(xdut.xcore.sae)=$&half rise=1 from=45.000n to=55.000n
let sel_to_sae_c4 = sae_up_c4 - sel_down_c4
meas tran sel_down_c5 when sel_any=$&sel_closed fall=LAST from=55.000n to=65.000n
meas tran sae_up_c5 when v(xdut.xcore.sae)=$&half rise=1 from=55.000n to=65.000n
let sel_to_sae_c5 = sae_up_c5 - sel_down_c5
let sel_to_sae_ps_0 = sel_to_sae_c3
let sel_to_sae_ps_1 = (sel_to_sae_c4 lt sel_to_sae_ps_0)*sel_to_sae_c4 + (sel_to_sae_c4 ge sel_to_sae_ps_0)*sel_to_sae_ps_0
let sel_to_sae_ps_2 = (sel_to_sae_c5 lt sel_to_sae_ps_1)*sel_to_sae_c5 + (sel_to_sae_c5 ge sel_to_sae_ps_1)*sel_to_sae_ps_1
let sel_to_sae_ps = 1e12*sel_to_sae_ps_2
echo dv4_mv = $&dv4_mv
echo sel_to_sae_ps = $&sel_to_sae_ps
.endc
