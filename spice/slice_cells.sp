* noaburst I/O slice cells for layout versus schematic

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

.ends slice
