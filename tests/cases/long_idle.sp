* open row left idle for 100 cycles, typed out by tests/cases/idle_stimulus.py

vclk clk_source 0 pwl(0.000n {vdd*0} 5.000n {vdd*0} 5.100n {vdd*1} 10.000n {vdd*1} 10.100n {vdd*0} 15.000n {vdd*0} 15.100n {vdd*1} 20.000n {vdd*1} 20.100n {vdd*0} 25.000n {vdd*0} 25.100n {vdd*1} 30.000n {vdd*1} 30.100n {vdd*0} 35.000n {vdd*0} 35.100n {vdd*1} 40.000n {vdd*1} 40.100n {vdd*0} 45.000n {vdd*0} 45.100n {vdd*1} 50.000n {vdd*1} 50.100n {vdd*0} 55.000n {vdd*0} 55.100n {vdd*1} 60.000n {vdd*1} 60.100n {vdd*0} 65.000n {vdd*0} 65.100n {vdd*1} 70.000n {vdd*1} 70.100n {vdd*0} 75.000n {vdd*0} 75.100n {vdd*1} 80.000n {vdd*1} 80.100n {vdd*0} 85.000n {vdd*0} 85.100n {vdd*1} 90.000n {vdd*1} 90.100n {vdd*0} 95.000n {vdd*0} 95.100n {vdd*1} 100.000n {vdd*1} 100.100n {vdd*0} 105.000n {vdd*0} 105.100n {vdd*1} 110.000n {vdd*1} 110.100n {vdd*0} 115.000n {vdd*0} 115.100n {vdd*1} 120.000n {vdd*1} 120.100n {vdd*0} 125.000n {vdd*0} 125.100n {vdd*1} 130.000n {vdd*1} 130.100n {vdd*0} 135.000n {vdd*0} 135.100n {vdd*1} 140.000n {vdd*1} 140.100n {vdd*0} 145.000n {vdd*0} 145.100n {vdd*1} 150.000n {vdd*1} 150.100n {vdd*0} 155.000n {vdd*0} 155.100n {vdd*1} 160.000n {vdd*1} 160.100n {vdd*0} 165.000n {vdd*0} 165.100n {vdd*1} 170.000n {vdd*1} 170.100n {vdd*0} 175.000n {vdd*0} 175.100n {vdd*1} 180.000n {vdd*1} 180.100n {vdd*0} 185.000n {vdd*0} 185.100n {vdd*1} 190.000n {vdd*1} 190.100n {vdd*0} 195.000n {vdd*0} 195.100n {vdd*1} 200.000n {vdd*1} 200.100n {vdd*0} 205.000n {vdd*0} 205.100n {vdd*1} 210.000n {vdd*1} 210.100n {vdd*0} 215.000n {vdd*0} 215.100n {vdd*1} 220.000n {vdd*1} 220.100n {vdd*0} 225.000n {vdd*0} 225.100n {vdd*1} 230.000n {vdd*1} 230.100n {vdd*0} 235.000n {vdd*0} 235.100n {vdd*1} 240.000n {vdd*1} 240.100n {vdd*0} 245.000n {vdd*0} 245.100n {vdd*1} 250.000n {vdd*1} 250.100n {vdd*0} 255.000n {vdd*0} 255.100n {vdd*1} 260.000n {vdd*1} 260.100n {vdd*0} 265.000n {vdd*0} 265.100n {vdd*1} 270.000n {vdd*1} 270.100n {vdd*0} 275.000n {vdd*0} 275.100n {vdd*1} 280.000n {vdd*1} 280.100n {vdd*0} 285.000n {vdd*0} 285.100n {vdd*1} 290.000n {vdd*1} 290.100n {vdd*0} 295.000n {vdd*0} 295.100n {vdd*1} 300.000n {vdd*1} 300.100n {vdd*0} 305.000n {vdd*0} 305.100n {vdd*1} 310.000n {vdd*1} 310.100n {vdd*0} 315.000n {vdd*0} 315.100n {vdd*1} 320.000n {vdd*1} 320.100n {vdd*0} 325.000n {vdd*0} 325.100n {vdd*1} 330.000n {vdd*1} 330.100n {vdd*0} 335.000n {vdd*0} 335.100n {vdd*1} 340.000n {vdd*1} 340.100n {vdd*0} 345.000n {vdd*0} 345.100n {vdd*1} 350.000n {vdd*1} 350.100n {vdd*0} 355.000n {vdd*0} 355.100n {vdd*1} 360.000n {vdd*1} 360.100n {vdd*0} 365.000n {vdd*0} 365.100n {vdd*1} 370.000n {vdd*1} 370.100n {vdd*0} 375.000n {vdd*0} 375.100n {vdd*1} 380.000n {vdd*1} 380.100n {vdd*0} 385.000n {vdd*0} 385.100n {vdd*1} 390.000n {vdd*1} 390.100n {vdd*0} 395.000n {vdd*0} 395.100n {vdd*1} 400.000n {vdd*1} 400.100n {vdd*0} 405.000n {vdd*0} 405.100n {vdd*1} 410.000n {vdd*1} 410.100n {vdd*0} 415.000n {vdd*0} 415.100n {vdd*1} 420.000n {vdd*1} 420.100n {vdd*0} 425.000n {vdd*0} 425.100n {vdd*1} 430.000n {vdd*1} 430.100n {vdd*0} 435.000n {vdd*0} 435.100n {vdd*1} 440.000n {vdd*1} 440.100n {vdd*0} 445.000n {vdd*0} 445.100n {vdd*1} 450.000n {vdd*1} 450.100n {vdd*0} 455.000n {vdd*0} 455.100n {vdd*1} 460.000n {vdd*1} 460.100n {vdd*0} 465.000n {vdd*0} 465.100n {vdd*1} 470.000n {vdd*1} 470.100n {vdd*0} 475.000n {vdd*0} 475.100n {vdd*1} 480.000n {vdd*1} 480.100n {vdd*0} 485.000n {vdd*0} 485.100n {vdd*1} 490.000n {vdd*1} 490.100n {vdd*0} 495.000n {vdd*0} 495.100n {vdd*1} 500.000n {vdd*1} 500.100n {vdd*0} 505.000n {vdd*0} 505.100n {vdd*1} 510.000n {vdd*1} 510.100n {vdd*0} 515.000n {vdd*0} 515.100n {vdd*1} 520.000n {vdd*1} 520.100n {vdd*0} 525.000n {vdd*0} 525.100n {vdd*1} 530.000n {vdd*1} 530.100n {vdd*0} 535.000n {vdd*0} 535.100n {vdd*1} 540.000n {vdd*1} 540.100n {vdd*0} 545.000n {vdd*0} 545.100n {vdd*1} 550.000n {vdd*1} 550.100n {vdd*0} 555.000n {vdd*0} 555.100n {vdd*1} 560.000n {vdd*1} 560.100n {vdd*0} 565.000n {vdd*0} 565.100n {vdd*1} 570.000n {vdd*1} 570.100n {vdd*0} 575.000n {vdd*0} 575.100n {vdd*1} 580.000n {vdd*1} 580.100n {vdd*0} 585.000n {vdd*0} 585.100n {vdd*1} 590.000n {vdd*1} 590.100n {vdd*0} 595.000n {vdd*0} 595.100n {vdd*1} 600.000n {vdd*1} 600.100n {vdd*0} 605.000n {vdd*0} 605.100n {vdd*1} 610.000n {vdd*1} 610.100n {vdd*0} 615.000n {vdd*0} 615.100n {vdd*1} 620.000n {vdd*1} 620.100n {vdd*0} 625.000n {vdd*0} 625.100n {vdd*1} 630.000n {vdd*1} 630.100n {vdd*0} 635.000n {vdd*0} 635.100n {vdd*1} 640.000n {vdd*1} 640.100n {vdd*0} 645.000n {vdd*0} 645.100n {vdd*1} 650.000n {vdd*1} 650.100n {vdd*0} 655.000n {vdd*0} 655.100n {vdd*1} 660.000n {vdd*1} 660.100n {vdd*0} 665.000n {vdd*0} 665.100n {vdd*1} 670.000n {vdd*1} 670.100n {vdd*0} 675.000n {vdd*0} 675.100n {vdd*1} 680.000n {vdd*1} 680.100n {vdd*0} 685.000n {vdd*0} 685.100n {vdd*1} 690.000n {vdd*1} 690.100n {vdd*0} 695.000n {vdd*0} 695.100n {vdd*1} 700.000n {vdd*1} 700.100n {vdd*0} 705.000n {vdd*0} 705.100n {vdd*1} 710.000n {vdd*1} 710.100n {vdd*0} 715.000n {vdd*0} 715.100n {vdd*1} 720.000n {vdd*1} 720.100n {vdd*0} 725.000n {vdd*0} 725.100n {vdd*1} 730.000n {vdd*1} 730.100n {vdd*0} 735.000n {vdd*0} 735.100n {vdd*1} 740.000n {vdd*1} 740.100n {vdd*0} 745.000n {vdd*0} 745.100n {vdd*1} 750.000n {vdd*1} 750.100n {vdd*0} 755.000n {vdd*0} 755.100n {vdd*1} 760.000n {vdd*1} 760.100n {vdd*0} 765.000n {vdd*0} 765.100n {vdd*1} 770.000n {vdd*1} 770.100n {vdd*0} 775.000n {vdd*0} 775.100n {vdd*1} 780.000n {vdd*1} 780.100n {vdd*0} 785.000n {vdd*0} 785.100n {vdd*1} 790.000n {vdd*1} 790.100n {vdd*0} 795.000n {vdd*0} 795.100n {vdd*1} 800.000n {vdd*1} 800.100n {vdd*0} 805.000n {vdd*0} 805.100n {vdd*1} 810.000n {vdd*1} 810.100n {vdd*0} 815.000n {vdd*0} 815.100n {vdd*1} 820.000n {vdd*1} 820.100n {vdd*0} 825.000n {vdd*0} 825.100n {vdd*1} 830.000n {vdd*1} 830.100n {vdd*0} 835.000n {vdd*0} 835.100n {vdd*1} 840.000n {vdd*1} 840.100n {vdd*0} 845.000n {vdd*0} 845.100n {vdd*1} 850.000n {vdd*1} 850.100n {vdd*0} 855.000n {vdd*0} 855.100n {vdd*1} 860.000n {vdd*1} 860.100n {vdd*0} 865.000n {vdd*0} 865.100n {vdd*1} 870.000n {vdd*1} 870.100n {vdd*0} 875.000n {vdd*0} 875.100n {vdd*1} 880.000n {vdd*1} 880.100n {vdd*0} 885.000n {vdd*0} 885.100n {vdd*1} 890.000n {vdd*1} 890.100n {vdd*0} 895.000n {vdd*0} 895.100n {vdd*1} 900.000n {vdd*1} 900.100n {vdd*0} 905.000n {vdd*0} 905.100n {vdd*1} 910.000n {vdd*1} 910.100n {vdd*0} 915.000n {vdd*0} 915.100n {vdd*1} 920.000n {vdd*1} 920.100n {vdd*0} 925.000n {vdd*0} 925.100n {vdd*1} 930.000n {vdd*1} 930.100n {vdd*0} 935.000n {vdd*0} 935.100n {vdd*1} 940.000n {vdd*1} 940.100n {vdd*0} 945.000n {vdd*0} 945.100n {vdd*1} 950.000n {vdd*1} 950.100n {vdd*0} 955.000n {vdd*0} 955.100n {vdd*1} 960.000n {vdd*1} 960.100n {vdd*0} 965.000n {vdd*0} 965.100n {vdd*1} 970.000n {vdd*1} 970.100n {vdd*0} 975.000n {vdd*0} 975.100n {vdd*1} 980.000n {vdd*1} 980.100n {vdd*0} 985.000n {vdd*0} 985.100n {vdd*1} 990.000n {vdd*1} 990.100n {vdd*0} 995.000n {vdd*0} 995.100n {vdd*1} 1000.000n {vdd*1} 1000.100n {vdd*0} 1005.000n {vdd*0} 1005.100n {vdd*1} 1010.000n {vdd*1} 1010.100n {vdd*0} 1015.000n {vdd*0} 1015.100n {vdd*1} 1020.000n {vdd*1} 1020.100n {vdd*0} 1025.000n {vdd*0} 1025.100n {vdd*1} 1030.000n {vdd*1} 1030.100n {vdd*0} 1035.000n {vdd*0} 1035.100n {vdd*1} 1040.000n {vdd*1} 1040.100n {vdd*0} 1045.000n {vdd*0} 1045.100n {vdd*1} 1050.000n {vdd*1} 1050.100n {vdd*0} 1055.000n {vdd*0} 1055.100n {vdd*1} 1060.000n {vdd*1} 1060.100n {vdd*0} 1065.000n {vdd*0} 1065.100n {vdd*1} 1070.000n {vdd*1} 1070.100n {vdd*0} 1075.000n {vdd*0} 1075.100n {vdd*1} 1080.000n {vdd*1} 1080.100n {vdd*0} 1085.000n {vdd*0} 1085.100n {vdd*1} 1090.000n {vdd*1} 1090.100n {vdd*0})
vrst_n rst_n_source 0 pwl(0.000n {vdd*0} 7.000n {vdd*0} 7.100n {vdd*1})
ven en_source 0 pwl(0.000n {vdd*0} 17.000n {vdd*0} 17.100n {vdd*1} 27.000n {vdd*1} 27.100n {vdd*0} 1027.000n {vdd*0} 1027.100n {vdd*1} 1077.000n {vdd*1} 1077.100n {vdd*0})
vwe we_source 0 pwl(0.000n {vdd*0} 1037.000n {vdd*0} 1037.100n {vdd*1} 1047.000n {vdd*1} 1047.100n {vdd*0})
vlast last_source 0 pwl(0.000n {vdd*0} 17.000n {vdd*0} 17.100n {vdd*1} 27.000n {vdd*1} 27.100n {vdd*0} 1027.000n {vdd*0} 1027.100n {vdd*1} 1077.000n {vdd*1} 1077.100n {vdd*0})
vburst_en burst_en_source 0 pwl(0.000n {vdd*1} 1047.000n {vdd*1} 1047.100n {vdd*0} 1077.000n {vdd*0} 1077.100n {vdd*1})
vaddr0 addr0_source 0 pwl(0.000n {vdd*0} 1027.000n {vdd*0} 1027.100n {vdd*1} 1057.000n {vdd*1} 1057.100n {vdd*0})
vaddr1 addr1_source 0 pwl(0.000n {vdd*0} 1037.000n {vdd*0} 1037.100n {vdd*1} 1057.000n {vdd*1} 1057.100n {vdd*0} 1067.000n {vdd*0} 1067.100n {vdd*1} 1077.000n {vdd*1} 1077.100n {vdd*0})
vaddr2 addr2_source 0 pwl(0.000n {vdd*0} 17.000n {vdd*0} 17.100n {vdd*1} 27.000n {vdd*1} 27.100n {vdd*0} 1027.000n {vdd*0} 1027.100n {vdd*1} 1077.000n {vdd*1} 1077.100n {vdd*0})
vaddr3 addr3_source 0 pwl(0.000n {vdd*0})
vaddr4 addr4_source 0 pwl(0.000n {vdd*0})
vaddr5 addr5_source 0 pwl(0.000n {vdd*0} 17.000n {vdd*0} 17.100n {vdd*1} 27.000n {vdd*1} 27.100n {vdd*0} 1027.000n {vdd*0} 1027.100n {vdd*1} 1077.000n {vdd*1} 1077.100n {vdd*0})
vdin0 din0_source 0 pwl(0.000n {vdd*0} 1037.000n {vdd*0} 1037.100n {vdd*1} 1047.000n {vdd*1} 1047.100n {vdd*0})
vdin1 din1_source 0 pwl(0.000n {vdd*0} 1037.000n {vdd*0} 1037.100n {vdd*1} 1047.000n {vdd*1} 1047.100n {vdd*0})
vdin2 din2_source 0 pwl(0.000n {vdd*0})
vdin3 din3_source 0 pwl(0.000n {vdd*0})

.ic v(xdut.xcore.xarray.xr0c0.qb)=0 v(xdut.xcore.xarray.xr0c4.q)=0 v(xdut.xcore.xarray.xr0c8.q)=0 v(xdut.xcore.xarray.xr0c12.qb)=0 v(xdut.xcore.xarray.xr0c1.q)=0 v(xdut.xcore.xarray.xr0c5.qb)=0 v(xdut.xcore.xarray.xr0c9.qb)=0 v(xdut.xcore.xarray.xr0c13.q)=0 v(xdut.xcore.xarray.xr0c2.q)=0 v(xdut.xcore.xarray.xr0c6.q)=0 v(xdut.xcore.xarray.xr0c10.qb)=0 v(xdut.xcore.xarray.xr0c14.qb)=0 v(xdut.xcore.xarray.xr0c3.qb)=0 v(xdut.xcore.xarray.xr0c7.qb)=0 v(xdut.xcore.xarray.xr0c11.q)=0 v(xdut.xcore.xarray.xr0c15.q)=0
.ic v(xdut.xcore.xarray.xr1c0.qb)=0 v(xdut.xcore.xarray.xr1c4.q)=0 v(xdut.xcore.xarray.xr1c8.q)=0 v(xdut.xcore.xarray.xr1c12.qb)=0 v(xdut.xcore.xarray.xr1c1.q)=0 v(xdut.xcore.xarray.xr1c5.qb)=0 v(xdut.xcore.xarray.xr1c9.qb)=0 v(xdut.xcore.xarray.xr1c13.q)=0 v(xdut.xcore.xarray.xr1c2.q)=0 v(xdut.xcore.xarray.xr1c6.q)=0 v(xdut.xcore.xarray.xr1c10.qb)=0 v(xdut.xcore.xarray.xr1c14.qb)=0 v(xdut.xcore.xarray.xr1c3.qb)=0 v(xdut.xcore.xarray.xr1c7.qb)=0 v(xdut.xcore.xarray.xr1c11.q)=0 v(xdut.xcore.xarray.xr1c15.q)=0
.ic v(xdut.xcore.xarray.xr2c0.qb)=0 v(xdut.xcore.xarray.xr2c4.q)=0 v(xdut.xcore.xarray.xr2c8.q)=0 v(xdut.xcore.xarray.xr2c12.qb)=0 v(xdut.xcore.xarray.xr2c1.q)=0 v(xdut.xcore.xarray.xr2c5.qb)=0 v(xdut.xcore.xarray.xr2c9.qb)=0 v(xdut.xcore.xarray.xr2c13.q)=0 v(xdut.xcore.xarray.xr2c2.q)=0 v(xdut.xcore.xarray.xr2c6.q)=0 v(xdut.xcore.xarray.xr2c10.qb)=0 v(xdut.xcore.xarray.xr2c14.qb)=0 v(xdut.xcore.xarray.xr2c3.qb)=0 v(xdut.xcore.xarray.xr2c7.qb)=0 v(xdut.xcore.xarray.xr2c11.q)=0 v(xdut.xcore.xarray.xr2c15.q)=0
.ic v(xdut.xcore.xarray.xr3c0.qb)=0 v(xdut.xcore.xarray.xr3c4.q)=0 v(xdut.xcore.xarray.xr3c8.q)=0 v(xdut.xcore.xarray.xr3c12.qb)=0 v(xdut.xcore.xarray.xr3c1.q)=0 v(xdut.xcore.xarray.xr3c5.qb)=0 v(xdut.xcore.xarray.xr3c9.qb)=0 v(xdut.xcore.xarray.xr3c13.q)=0 v(xdut.xcore.xarray.xr3c2.q)=0 v(xdut.xcore.xarray.xr3c6.q)=0 v(xdut.xcore.xarray.xr3c10.qb)=0 v(xdut.xcore.xarray.xr3c14.qb)=0 v(xdut.xcore.xarray.xr3c3.qb)=0 v(xdut.xcore.xarray.xr3c7.qb)=0 v(xdut.xcore.xarray.xr3c11.q)=0 v(xdut.xcore.xarray.xr3c15.q)=0
.ic v(xdut.xcore.xarray.xr4c0.qb)=0 v(xdut.xcore.xarray.xr4c4.q)=0 v(xdut.xcore.xarray.xr4c8.q)=0 v(xdut.xcore.xarray.xr4c12.qb)=0 v(xdut.xcore.xarray.xr4c1.q)=0 v(xdut.xcore.xarray.xr4c5.qb)=0 v(xdut.xcore.xarray.xr4c9.qb)=0 v(xdut.xcore.xarray.xr4c13.q)=0 v(xdut.xcore.xarray.xr4c2.q)=0 v(xdut.xcore.xarray.xr4c6.q)=0 v(xdut.xcore.xarray.xr4c10.qb)=0 v(xdut.xcore.xarray.xr4c14.qb)=0 v(xdut.xcore.xarray.xr4c3.qb)=0 v(xdut.xcore.xarray.xr4c7.qb)=0 v(xdut.xcore.xarray.xr4c11.q)=0 v(xdut.xcore.xarray.xr4c15.q)=0
.ic v(xdut.xcore.xarray.xr5c0.qb)=0 v(xdut.xcore.xarray.xr5c4.q)=0 v(xdut.xcore.xarray.xr5c8.q)=0 v(xdut.xcore.xarray.xr5c12.qb)=0 v(xdut.xcore.xarray.xr5c1.q)=0 v(xdut.xcore.xarray.xr5c5.qb)=0 v(xdut.xcore.xarray.xr5c9.qb)=0 v(xdut.xcore.xarray.xr5c13.q)=0 v(xdut.xcore.xarray.xr5c2.q)=0 v(xdut.xcore.xarray.xr5c6.q)=0 v(xdut.xcore.xarray.xr5c10.qb)=0 v(xdut.xcore.xarray.xr5c14.qb)=0 v(xdut.xcore.xarray.xr5c3.qb)=0 v(xdut.xcore.xarray.xr5c7.qb)=0 v(xdut.xcore.xarray.xr5c11.q)=0 v(xdut.xcore.xarray.xr5c15.q)=0
.ic v(xdut.xcore.xarray.xr6c0.qb)=0 v(xdut.xcore.xarray.xr6c4.q)=0 v(xdut.xcore.xarray.xr6c8.q)=0 v(xdut.xcore.xarray.xr6c12.qb)=0 v(xdut.xcore.xarray.xr6c1.q)=0 v(xdut.xcore.xarray.xr6c5.qb)=0 v(xdut.xcore.xarray.xr6c9.qb)=0 v(xdut.xcore.xarray.xr6c13.q)=0 v(xdut.xcore.xarray.xr6c2.q)=0 v(xdut.xcore.xarray.xr6c6.q)=0 v(xdut.xcore.xarray.xr6c10.qb)=0 v(xdut.xcore.xarray.xr6c14.qb)=0 v(xdut.xcore.xarray.xr6c3.qb)=0 v(xdut.xcore.xarray.xr6c7.qb)=0 v(xdut.xcore.xarray.xr6c11.q)=0 v(xdut.xcore.xarray.xr6c15.q)=0
.ic v(xdut.xcore.xarray.xr7c0.qb)=0 v(xdut.xcore.xarray.xr7c4.q)=0 v(xdut.xcore.xarray.xr7c8.q)=0 v(xdut.xcore.xarray.xr7c12.qb)=0 v(xdut.xcore.xarray.xr7c1.q)=0 v(xdut.xcore.xarray.xr7c5.qb)=0 v(xdut.xcore.xarray.xr7c9.qb)=0 v(xdut.xcore.xarray.xr7c13.q)=0 v(xdut.xcore.xarray.xr7c2.q)=0 v(xdut.xcore.xarray.xr7c6.q)=0 v(xdut.xcore.xarray.xr7c10.qb)=0 v(xdut.xcore.xarray.xr7c14.qb)=0 v(xdut.xcore.xarray.xr7c3.qb)=0 v(xdut.xcore.xarray.xr7c7.qb)=0 v(xdut.xcore.xarray.xr7c11.q)=0 v(xdut.xcore.xarray.xr7c15.q)=0
.ic v(xdut.xcore.xarray.xr8c0.qb)=0 v(xdut.xcore.xarray.xr8c4.q)=0 v(xdut.xcore.xarray.xr8c8.q)=0 v(xdut.xcore.xarray.xr8c12.qb)=0 v(xdut.xcore.xarray.xr8c1.q)=0 v(xdut.xcore.xarray.xr8c5.qb)=0 v(xdut.xcore.xarray.xr8c9.qb)=0 v(xdut.xcore.xarray.xr8c13.q)=0 v(xdut.xcore.xarray.xr8c2.q)=0 v(xdut.xcore.xarray.xr8c6.q)=0 v(xdut.xcore.xarray.xr8c10.qb)=0 v(xdut.xcore.xarray.xr8c14.qb)=0 v(xdut.xcore.xarray.xr8c3.qb)=0 v(xdut.xcore.xarray.xr8c7.qb)=0 v(xdut.xcore.xarray.xr8c11.q)=0 v(xdut.xcore.xarray.xr8c15.q)=0
.ic v(xdut.xcore.xarray.xr9c0.q)=0 v(xdut.xcore.xarray.xr9c4.qb)=0 v(xdut.xcore.xarray.xr9c8.qb)=0 v(xdut.xcore.xarray.xr9c12.q)=0 v(xdut.xcore.xarray.xr9c1.qb)=0 v(xdut.xcore.xarray.xr9c5.q)=0 v(xdut.xcore.xarray.xr9c9.q)=0 v(xdut.xcore.xarray.xr9c13.qb)=0 v(xdut.xcore.xarray.xr9c2.qb)=0 v(xdut.xcore.xarray.xr9c6.qb)=0 v(xdut.xcore.xarray.xr9c10.q)=0 v(xdut.xcore.xarray.xr9c14.q)=0 v(xdut.xcore.xarray.xr9c3.q)=0 v(xdut.xcore.xarray.xr9c7.q)=0 v(xdut.xcore.xarray.xr9c11.qb)=0 v(xdut.xcore.xarray.xr9c15.qb)=0
.ic v(xdut.xcore.xarray.xr10c0.qb)=0 v(xdut.xcore.xarray.xr10c4.q)=0 v(xdut.xcore.xarray.xr10c8.q)=0 v(xdut.xcore.xarray.xr10c12.qb)=0 v(xdut.xcore.xarray.xr10c1.q)=0 v(xdut.xcore.xarray.xr10c5.qb)=0 v(xdut.xcore.xarray.xr10c9.qb)=0 v(xdut.xcore.xarray.xr10c13.q)=0 v(xdut.xcore.xarray.xr10c2.q)=0 v(xdut.xcore.xarray.xr10c6.q)=0 v(xdut.xcore.xarray.xr10c10.qb)=0 v(xdut.xcore.xarray.xr10c14.qb)=0 v(xdut.xcore.xarray.xr10c3.qb)=0 v(xdut.xcore.xarray.xr10c7.qb)=0 v(xdut.xcore.xarray.xr10c11.q)=0 v(xdut.xcore.xarray.xr10c15.q)=0
.ic v(xdut.xcore.xarray.xr11c0.qb)=0 v(xdut.xcore.xarray.xr11c4.q)=0 v(xdut.xcore.xarray.xr11c8.q)=0 v(xdut.xcore.xarray.xr11c12.qb)=0 v(xdut.xcore.xarray.xr11c1.q)=0 v(xdut.xcore.xarray.xr11c5.qb)=0 v(xdut.xcore.xarray.xr11c9.qb)=0 v(xdut.xcore.xarray.xr11c13.q)=0 v(xdut.xcore.xarray.xr11c2.q)=0 v(xdut.xcore.xarray.xr11c6.q)=0 v(xdut.xcore.xarray.xr11c10.qb)=0 v(xdut.xcore.xarray.xr11c14.qb)=0 v(xdut.xcore.xarray.xr11c3.qb)=0 v(xdut.xcore.xarray.xr11c7.qb)=0 v(xdut.xcore.xarray.xr11c11.q)=0 v(xdut.xcore.xarray.xr11c15.q)=0
.ic v(xdut.xcore.xarray.xr12c0.qb)=0 v(xdut.xcore.xarray.xr12c4.q)=0 v(xdut.xcore.xarray.xr12c8.q)=0 v(xdut.xcore.xarray.xr12c12.qb)=0 v(xdut.xcore.xarray.xr12c1.q)=0 v(xdut.xcore.xarray.xr12c5.qb)=0 v(xdut.xcore.xarray.xr12c9.qb)=0 v(xdut.xcore.xarray.xr12c13.q)=0 v(xdut.xcore.xarray.xr12c2.q)=0 v(xdut.xcore.xarray.xr12c6.q)=0 v(xdut.xcore.xarray.xr12c10.qb)=0 v(xdut.xcore.xarray.xr12c14.qb)=0 v(xdut.xcore.xarray.xr12c3.qb)=0 v(xdut.xcore.xarray.xr12c7.qb)=0 v(xdut.xcore.xarray.xr12c11.q)=0 v(xdut.xcore.xarray.xr12c15.q)=0
.ic v(xdut.xcore.xarray.xr13c0.qb)=0 v(xdut.xcore.xarray.xr13c4.q)=0 v(xdut.xcore.xarray.xr13c8.q)=0 v(xdut.xcore.xarray.xr13c12.qb)=0 v(xdut.xcore.xarray.xr13c1.q)=0 v(xdut.xcore.xarray.xr13c5.qb)=0 v(xdut.xcore.xarray.xr13c9.qb)=0 v(xdut.xcore.xarray.xr13c13.q)=0 v(xdut.xcore.xarray.xr13c2.q)=0 v(xdut.xcore.xarray.xr13c6.q)=0 v(xdut.xcore.xarray.xr13c10.qb)=0 v(xdut.xcore.xarray.xr13c14.qb)=0 v(xdut.xcore.xarray.xr13c3.qb)=0 v(xdut.xcore.xarray.xr13c7.qb)=0 v(xdut.xcore.xarray.xr13c11.q)=0 v(xdut.xcore.xarray.xr13c15.q)=0
.ic v(xdut.xcore.xarray.xr14c0.qb)=0 v(xdut.xcore.xarray.xr14c4.q)=0 v(xdut.xcore.xarray.xr14c8.q)=0 v(xdut.xcore.xarray.xr14c12.qb)=0 v(xdut.xcore.xarray.xr14c1.q)=0 v(xdut.xcore.xarray.xr14c5.qb)=0 v(xdut.xcore.xarray.xr14c9.qb)=0 v(xdut.xcore.xarray.xr14c13.q)=0 v(xdut.xcore.xarray.xr14c2.q)=0 v(xdut.xcore.xarray.xr14c6.q)=0 v(xdut.xcore.xarray.xr14c10.qb)=0 v(xdut.xcore.xarray.xr14c14.qb)=0 v(xdut.xcore.xarray.xr14c3.qb)=0 v(xdut.xcore.xarray.xr14c7.qb)=0 v(xdut.xcore.xarray.xr14c11.q)=0 v(xdut.xcore.xarray.xr14c15.q)=0
.ic v(xdut.xcore.xarray.xr15c0.qb)=0 v(xdut.xcore.xarray.xr15c4.q)=0 v(xdut.xcore.xarray.xr15c8.q)=0 v(xdut.xcore.xarray.xr15c12.qb)=0 v(xdut.xcore.xarray.xr15c1.q)=0 v(xdut.xcore.xarray.xr15c5.qb)=0 v(xdut.xcore.xarray.xr15c9.qb)=0 v(xdut.xcore.xarray.xr15c13.q)=0 v(xdut.xcore.xarray.xr15c2.q)=0 v(xdut.xcore.xarray.xr15c6.q)=0 v(xdut.xcore.xarray.xr15c10.qb)=0 v(xdut.xcore.xarray.xr15c14.qb)=0 v(xdut.xcore.xarray.xr15c3.qb)=0 v(xdut.xcore.xarray.xr15c7.qb)=0 v(xdut.xcore.xarray.xr15c11.q)=0 v(xdut.xcore.xarray.xr15c15.q)=0

.tran 0.1n 1095.000n
.control
* Lift the step limit of tstep so that the stopped clock is crossed in long steps.
set nostepsizelimit
save xdut.xcore.sae xdut.xcore.pcb dout0 dout1 dout2 dout3 xdut.xcore.xslice0.dl xdut.xcore.xslice0.dlb xdut.xcore.xslice1.dl xdut.xcore.xslice1.dlb xdut.xcore.xslice2.dl xdut.xcore.xslice2.dlb xdut.xcore.xslice3.dl xdut.xcore.xslice3.dlb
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
set wr_singlescale
set wr_vecnames
wrdata long_idle.dat sae pcb dl0 dlb0 dl1 dlb1 dl2 dlb2 dl3 dlb3 dout0 dout1 dout2 dout3
.endc
