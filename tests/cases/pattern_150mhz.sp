* pattern stimulus at 150 MHz, typed out by tests/cases/stimulus.py

.param period=6.6667n stop_time=385.000n
vclk clk_source 0 pulse(0 {vdd} 5.0n 0.1n 0.1n 3.2333n 6.6667n)
vrst_n rst_n_source 0 pwl(0.000n {vdd*0} 7.000n {vdd*0} 7.100n {vdd*1})
ven en_source 0 pwl(0.000n {vdd*0} 7.000n {vdd*0} 7.100n {vdd*1} 247.000n {vdd*1} 247.100n {vdd*0} 253.667n {vdd*0} 253.767n {vdd*1} 313.667n {vdd*1} 313.767n {vdd*0} 320.333n {vdd*0} 320.433n {vdd*1})
vwe we_source 0 pwl(0.000n {vdd*0} 7.000n {vdd*0} 7.100n {vdd*1} 33.667n {vdd*1} 33.767n {vdd*0} 113.667n {vdd*0} 113.767n {vdd*1} 133.667n {vdd*1} 133.767n {vdd*0} 160.333n {vdd*0} 160.433n {vdd*1} 167.000n {vdd*1} 167.100n {vdd*0} 173.667n {vdd*0} 173.767n {vdd*1} 180.333n {vdd*1} 180.433n {vdd*0} 200.333n {vdd*0} 200.433n {vdd*1} 207.000n {vdd*1} 207.100n {vdd*0} 220.333n {vdd*0} 220.433n {vdd*1} 227.000n {vdd*1} 227.100n {vdd*0} 240.333n {vdd*0} 240.433n {vdd*1} 247.000n {vdd*1} 247.100n {vdd*0} 253.667n {vdd*0} 253.767n {vdd*1} 273.667n {vdd*1} 273.767n {vdd*0} 287.000n {vdd*0} 287.100n {vdd*1} 307.000n {vdd*1} 307.100n {vdd*0})
vlast last_source 0 pwl(0.000n {vdd*0} 33.667n {vdd*0} 33.767n {vdd*1} 113.667n {vdd*1} 113.767n {vdd*0} 127.000n {vdd*0} 127.100n {vdd*1} 160.333n {vdd*1} 160.433n {vdd*0} 167.000n {vdd*0} 167.100n {vdd*1} 173.667n {vdd*1} 173.767n {vdd*0} 180.333n {vdd*0} 180.433n {vdd*1} 200.333n {vdd*1} 200.433n {vdd*0} 207.000n {vdd*0} 207.100n {vdd*1} 220.333n {vdd*1} 220.433n {vdd*0} 227.000n {vdd*0} 227.100n {vdd*1} 240.333n {vdd*1} 240.433n {vdd*0} 260.333n {vdd*0} 260.433n {vdd*1} 287.000n {vdd*1} 287.100n {vdd*0} 307.000n {vdd*0} 307.100n {vdd*1} 313.667n {vdd*1} 313.767n {vdd*0} 320.333n {vdd*0} 320.433n {vdd*1})
vburst_en burst_en_source 0 pwl(0.000n {vdd*1} 260.333n {vdd*1} 260.433n {vdd*0} 280.333n {vdd*0} 280.433n {vdd*1})
vaddr0 addr0_source 0 pwl(0.000n {vdd*0} 13.667n {vdd*0} 13.767n {vdd*1} 20.333n {vdd*1} 20.433n {vdd*0} 27.000n {vdd*0} 27.100n {vdd*1} 33.667n {vdd*1} 33.767n {vdd*0} 40.333n {vdd*0} 40.433n {vdd*1} 47.000n {vdd*1} 47.100n {vdd*0} 53.667n {vdd*0} 53.767n {vdd*1} 60.333n {vdd*1} 60.433n {vdd*0} 67.000n {vdd*0} 67.100n {vdd*1} 73.667n {vdd*1} 73.767n {vdd*0} 80.333n {vdd*0} 80.433n {vdd*1} 100.333n {vdd*1} 100.433n {vdd*0} 107.000n {vdd*0} 107.100n {vdd*1} 113.667n {vdd*1} 113.767n {vdd*0} 120.333n {vdd*0} 120.433n {vdd*1} 127.000n {vdd*1} 127.100n {vdd*0} 140.333n {vdd*0} 140.433n {vdd*1} 153.667n {vdd*1} 153.767n {vdd*0} 193.667n {vdd*0} 193.767n {vdd*1} 220.333n {vdd*1} 220.433n {vdd*0} 227.000n {vdd*0} 227.100n {vdd*1} 240.333n {vdd*1} 240.433n {vdd*0} 253.667n {vdd*0} 253.767n {vdd*1} 287.000n {vdd*1} 287.100n {vdd*0} 293.667n {vdd*0} 293.767n {vdd*1} 300.333n {vdd*1} 300.433n {vdd*0} 307.000n {vdd*0} 307.100n {vdd*1} 313.667n {vdd*1} 313.767n {vdd*0} 327.000n {vdd*0} 327.100n {vdd*1} 333.667n {vdd*1} 333.767n {vdd*0} 340.333n {vdd*0} 340.433n {vdd*1} 347.000n {vdd*1} 347.100n {vdd*0} 360.333n {vdd*0} 360.433n {vdd*1} 373.667n {vdd*1} 373.767n {vdd*0})
vaddr1 addr1_source 0 pwl(0.000n {vdd*0} 20.333n {vdd*0} 20.433n {vdd*1} 33.667n {vdd*1} 33.767n {vdd*0} 47.000n {vdd*0} 47.100n {vdd*1} 73.667n {vdd*1} 73.767n {vdd*0} 100.333n {vdd*0} 100.433n {vdd*1} 113.667n {vdd*1} 113.767n {vdd*0} 127.000n {vdd*0} 127.100n {vdd*1} 133.667n {vdd*1} 133.767n {vdd*0} 140.333n {vdd*0} 140.433n {vdd*1} 147.000n {vdd*1} 147.100n {vdd*0} 153.667n {vdd*0} 153.767n {vdd*1} 193.667n {vdd*1} 193.767n {vdd*0} 207.000n {vdd*0} 207.100n {vdd*1} 213.667n {vdd*1} 213.767n {vdd*0} 220.333n {vdd*0} 220.433n {vdd*1} 227.000n {vdd*1} 227.100n {vdd*0} 260.333n {vdd*0} 260.433n {vdd*1} 287.000n {vdd*1} 287.100n {vdd*0} 300.333n {vdd*0} 300.433n {vdd*1} 313.667n {vdd*1} 313.767n {vdd*0} 333.667n {vdd*0} 333.767n {vdd*1} 353.667n {vdd*1} 353.767n {vdd*0} 360.333n {vdd*0} 360.433n {vdd*1} 367.000n {vdd*1} 367.100n {vdd*0})
vaddr2 addr2_source 0 pwl(0.000n {vdd*0} 7.000n {vdd*0} 7.100n {vdd*1} 73.667n {vdd*1} 73.767n {vdd*0} 160.333n {vdd*0} 160.433n {vdd*1} 200.333n {vdd*1} 200.433n {vdd*0} 220.333n {vdd*0} 220.433n {vdd*1} 240.333n {vdd*1} 240.433n {vdd*0} 253.667n {vdd*0} 253.767n {vdd*1} 260.333n {vdd*1} 260.433n {vdd*0} 280.333n {vdd*0} 280.433n {vdd*1} 313.667n {vdd*1} 313.767n {vdd*0} 320.333n {vdd*0} 320.433n {vdd*1} 353.667n {vdd*1} 353.767n {vdd*0} 367.000n {vdd*0} 367.100n {vdd*1} 373.667n {vdd*1} 373.767n {vdd*0})
vaddr3 addr3_source 0 pwl(0.000n {vdd*0} 73.667n {vdd*0} 73.767n {vdd*1} 200.333n {vdd*1} 200.433n {vdd*0} 240.333n {vdd*0} 240.433n {vdd*1} 247.000n {vdd*1} 247.100n {vdd*0} 353.667n {vdd*0} 353.767n {vdd*1} 367.000n {vdd*1} 367.100n {vdd*0})
vaddr4 addr4_source 0 pwl(0.000n {vdd*0} 7.000n {vdd*0} 7.100n {vdd*1} 73.667n {vdd*1} 73.767n {vdd*0} 160.333n {vdd*0} 160.433n {vdd*1} 247.000n {vdd*1} 247.100n {vdd*0} 253.667n {vdd*0} 253.767n {vdd*1} 260.333n {vdd*1} 260.433n {vdd*0} 280.333n {vdd*0} 280.433n {vdd*1} 313.667n {vdd*1} 313.767n {vdd*0} 320.333n {vdd*0} 320.433n {vdd*1})
vaddr5 addr5_source 0 pwl(0.000n {vdd*0} 73.667n {vdd*0} 73.767n {vdd*1} 160.333n {vdd*1} 160.433n {vdd*0} 200.333n {vdd*0} 200.433n {vdd*1} 227.000n {vdd*1} 227.100n {vdd*0} 240.333n {vdd*0} 240.433n {vdd*1} 247.000n {vdd*1} 247.100n {vdd*0} 253.667n {vdd*0} 253.767n {vdd*1} 260.333n {vdd*1} 260.433n {vdd*0} 347.000n {vdd*0} 347.100n {vdd*1})
vdin0 din0_source 0 pwl(0.000n {vdd*0} 13.667n {vdd*0} 13.767n {vdd*1} 27.000n {vdd*1} 27.100n {vdd*0} 120.333n {vdd*0} 120.433n {vdd*1} 133.667n {vdd*1} 133.767n {vdd*0} 160.333n {vdd*0} 160.433n {vdd*1} 167.000n {vdd*1} 167.100n {vdd*0} 200.333n {vdd*0} 200.433n {vdd*1} 207.000n {vdd*1} 207.100n {vdd*0} 260.333n {vdd*0} 260.433n {vdd*1} 273.667n {vdd*1} 273.767n {vdd*0} 287.000n {vdd*0} 287.100n {vdd*1} 293.667n {vdd*1} 293.767n {vdd*0})
vdin1 din1_source 0 pwl(0.000n {vdd*0} 7.000n {vdd*0} 7.100n {vdd*1} 13.667n {vdd*1} 13.767n {vdd*0} 20.333n {vdd*0} 20.433n {vdd*1} 27.000n {vdd*1} 27.100n {vdd*0} 113.667n {vdd*0} 113.767n {vdd*1} 120.333n {vdd*1} 120.433n {vdd*0} 127.000n {vdd*0} 127.100n {vdd*1} 133.667n {vdd*1} 133.767n {vdd*0} 173.667n {vdd*0} 173.767n {vdd*1} 180.333n {vdd*1} 180.433n {vdd*0} 200.333n {vdd*0} 200.433n {vdd*1} 207.000n {vdd*1} 207.100n {vdd*0} 240.333n {vdd*0} 240.433n {vdd*1} 247.000n {vdd*1} 247.100n {vdd*0} 260.333n {vdd*0} 260.433n {vdd*1} 273.667n {vdd*1} 273.767n {vdd*0} 293.667n {vdd*0} 293.767n {vdd*1} 300.333n {vdd*1} 300.433n {vdd*0})
vdin2 din2_source 0 pwl(0.000n {vdd*0} 7.000n {vdd*0} 7.100n {vdd*1} 13.667n {vdd*1} 13.767n {vdd*0} 27.000n {vdd*0} 27.100n {vdd*1} 33.667n {vdd*1} 33.767n {vdd*0} 113.667n {vdd*0} 113.767n {vdd*1} 120.333n {vdd*1} 120.433n {vdd*0} 160.333n {vdd*0} 160.433n {vdd*1} 167.000n {vdd*1} 167.100n {vdd*0} 200.333n {vdd*0} 200.433n {vdd*1} 207.000n {vdd*1} 207.100n {vdd*0} 220.333n {vdd*0} 220.433n {vdd*1} 227.000n {vdd*1} 227.100n {vdd*0} 293.667n {vdd*0} 293.767n {vdd*1} 307.000n {vdd*1} 307.100n {vdd*0})
vdin3 din3_source 0 pwl(0.000n {vdd*0} 13.667n {vdd*0} 13.767n {vdd*1} 20.333n {vdd*1} 20.433n {vdd*0} 27.000n {vdd*0} 27.100n {vdd*1} 33.667n {vdd*1} 33.767n {vdd*0} 120.333n {vdd*0} 120.433n {vdd*1} 127.000n {vdd*1} 127.100n {vdd*0} 173.667n {vdd*0} 173.767n {vdd*1} 180.333n {vdd*1} 180.433n {vdd*0} 253.667n {vdd*0} 253.767n {vdd*1} 273.667n {vdd*1} 273.767n {vdd*0} 287.000n {vdd*0} 287.100n {vdd*1} 293.667n {vdd*1} 293.767n {vdd*0} 300.333n {vdd*0} 300.433n {vdd*1} 307.000n {vdd*1} 307.100n {vdd*0})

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
.ic v(xdut.xcore.xarray.xr10c0.qb)=0 v(xdut.xcore.xarray.xr10c4.q)=0 v(xdut.xcore.xarray.xr10c8.q)=0 v(xdut.xcore.xarray.xr10c12.qb)=0 v(xdut.xcore.xarray.xr10c1.q)=0 v(xdut.xcore.xarray.xr10c5.qb)=0 v(xdut.xcore.xarray.xr10c9.qb)=0 v(xdut.xcore.xarray.xr10c13.q)=0 v(xdut.xcore.xarray.xr10c2.q)=0 v(xdut.xcore.xarray.xr10c6.q)=0 v(xdut.xcore.xarray.xr10c10.qb)=0 v(xdut.xcore.xarray.xr10c14.qb)=0 v(xdut.xcore.xarray.xr10c3.qb)=0 v(xdut.xcore.xarray.xr10c7.qb)=0 v(xdut.xcore.xarray.xr10c11.q)=0 v(xdut.xcore.xarray.xr10c15.q)=0
.ic v(xdut.xcore.xarray.xr11c0.qb)=0 v(xdut.xcore.xarray.xr11c4.qb)=0 v(xdut.xcore.xarray.xr11c8.q)=0 v(xdut.xcore.xarray.xr11c12.q)=0 v(xdut.xcore.xarray.xr11c1.qb)=0 v(xdut.xcore.xarray.xr11c5.q)=0 v(xdut.xcore.xarray.xr11c9.q)=0 v(xdut.xcore.xarray.xr11c13.qb)=0 v(xdut.xcore.xarray.xr11c2.q)=0 v(xdut.xcore.xarray.xr11c6.q)=0 v(xdut.xcore.xarray.xr11c10.qb)=0 v(xdut.xcore.xarray.xr11c14.qb)=0 v(xdut.xcore.xarray.xr11c3.q)=0 v(xdut.xcore.xarray.xr11c7.qb)=0 v(xdut.xcore.xarray.xr11c11.q)=0 v(xdut.xcore.xarray.xr11c15.q)=0
.ic v(xdut.xcore.xarray.xr12c0.q)=0 v(xdut.xcore.xarray.xr12c4.q)=0 v(xdut.xcore.xarray.xr12c8.q)=0 v(xdut.xcore.xarray.xr12c12.q)=0 v(xdut.xcore.xarray.xr12c1.q)=0 v(xdut.xcore.xarray.xr12c5.q)=0 v(xdut.xcore.xarray.xr12c9.q)=0 v(xdut.xcore.xarray.xr12c13.q)=0 v(xdut.xcore.xarray.xr12c2.q)=0 v(xdut.xcore.xarray.xr12c6.qb)=0 v(xdut.xcore.xarray.xr12c10.qb)=0 v(xdut.xcore.xarray.xr12c14.q)=0 v(xdut.xcore.xarray.xr12c3.q)=0 v(xdut.xcore.xarray.xr12c7.qb)=0 v(xdut.xcore.xarray.xr12c11.qb)=0 v(xdut.xcore.xarray.xr12c15.q)=0
.ic v(xdut.xcore.xarray.xr13c0.qb)=0 v(xdut.xcore.xarray.xr13c4.q)=0 v(xdut.xcore.xarray.xr13c8.q)=0 v(xdut.xcore.xarray.xr13c12.q)=0 v(xdut.xcore.xarray.xr13c1.qb)=0 v(xdut.xcore.xarray.xr13c5.qb)=0 v(xdut.xcore.xarray.xr13c9.qb)=0 v(xdut.xcore.xarray.xr13c13.qb)=0 v(xdut.xcore.xarray.xr13c2.q)=0 v(xdut.xcore.xarray.xr13c6.q)=0 v(xdut.xcore.xarray.xr13c10.qb)=0 v(xdut.xcore.xarray.xr13c14.qb)=0 v(xdut.xcore.xarray.xr13c3.q)=0 v(xdut.xcore.xarray.xr13c7.q)=0 v(xdut.xcore.xarray.xr13c11.qb)=0 v(xdut.xcore.xarray.xr13c15.qb)=0
.ic v(xdut.xcore.xarray.xr14c0.qb)=0 v(xdut.xcore.xarray.xr14c4.q)=0 v(xdut.xcore.xarray.xr14c8.qb)=0 v(xdut.xcore.xarray.xr14c12.qb)=0 v(xdut.xcore.xarray.xr14c1.q)=0 v(xdut.xcore.xarray.xr14c5.qb)=0 v(xdut.xcore.xarray.xr14c9.q)=0 v(xdut.xcore.xarray.xr14c13.q)=0 v(xdut.xcore.xarray.xr14c2.q)=0 v(xdut.xcore.xarray.xr14c6.qb)=0 v(xdut.xcore.xarray.xr14c10.qb)=0 v(xdut.xcore.xarray.xr14c14.q)=0 v(xdut.xcore.xarray.xr14c3.q)=0 v(xdut.xcore.xarray.xr14c7.q)=0 v(xdut.xcore.xarray.xr14c11.q)=0 v(xdut.xcore.xarray.xr14c15.qb)=0
.ic v(xdut.xcore.xarray.xr15c0.q)=0 v(xdut.xcore.xarray.xr15c4.qb)=0 v(xdut.xcore.xarray.xr15c8.q)=0 v(xdut.xcore.xarray.xr15c12.qb)=0 v(xdut.xcore.xarray.xr15c1.q)=0 v(xdut.xcore.xarray.xr15c5.qb)=0 v(xdut.xcore.xarray.xr15c9.q)=0 v(xdut.xcore.xarray.xr15c13.q)=0 v(xdut.xcore.xarray.xr15c2.qb)=0 v(xdut.xcore.xarray.xr15c6.q)=0 v(xdut.xcore.xarray.xr15c10.q)=0 v(xdut.xcore.xarray.xr15c14.qb)=0 v(xdut.xcore.xarray.xr15c3.q)=0 v(xdut.xcore.xarray.xr15c7.qb)=0 v(xdut.xcore.xarray.xr15c11.q)=0 v(xdut.xcore.xarray.xr15c15.qb)=0
