* noaburst I/O slice
* One output bit: the periphery of four adjacent columns (column 4b + w serves word w).

.include ../build/cells/precharge.spice
.include ../build/cells/keeper.spice
.include ../build/cells/colmux.spice
.include ../build/cells/wdriver.spice
.include ../build/cells/senseamp.spice

.subckt slice BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3 PCB KEEPB0 KEEPB1 KEEPB2 KEEPB3
+ HOLD0 HOLD1 HOLD2 HOLD3 SEL0 SEL1 SEL2 SEL3 DLEQB WDE D SAE Q VDD VSS

* precharge and equalise
xprecharge0 BL0 BLB0 PCB VDD precharge
xprecharge1 BL1 BLB1 PCB VDD precharge
xprecharge2 BL2 BLB2 PCB VDD precharge
xprecharge3 BL3 BLB3 PCB VDD precharge

* keepers
xkeeper0 BL0 BLB0 KEEPB0 HOLD0 VDD VSS keeper
xkeeper1 BL1 BLB1 KEEPB1 HOLD1 VDD VSS keeper
xkeeper2 BL2 BLB2 KEEPB2 HOLD2 VDD VSS keeper
xkeeper3 BL3 BLB3 KEEPB3 HOLD3 VDD VSS keeper

* column mux, write driver and sense amplifier
xmux BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3 SEL0 SEL1 SEL2 SEL3 DLEQB DL DLB VDD VSS colmux
xwdriver D WDE DL DLB VDD VSS wdriver
xsenseamp DL DLB SAE Q VDD VSS senseamp

* bitline wire through the periphery, 15 um at 0.15 fF/um
cbl0 BL0 VSS 2.3f
cbl1 BL1 VSS 2.3f
cbl2 BL2 VSS 2.3f
cbl3 BL3 VSS 2.3f
cblb0 BLB0 VSS 2.3f
cblb1 BLB1 VSS 2.3f
cblb2 BLB2 VSS 2.3f
cblb3 BLB3 VSS 2.3f

* data lines from the mux to the sense amplifier, 15 um
cdl DL VSS 2.3f
cdlb DLB VSS 2.3f

.ends slice
