* noaburst row decoder

.include ../build/cells/predecoder.spice
.include ../build/cells/wldriver.spice

.subckt decoder RA0 RA1 RA2 RA3 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS

* predecoders
xpa RA0 RA1 PA0 PA1 PA2 PA3 VDD VSS predecoder
xpb RA2 RA3 PB0 PB1 PB2 PB3 VDD VSS predecoder

* predecode lines, 16 x 1.7 um = 27.2 um each
cpa0 PA0 VSS 4.1f
cpa1 PA1 VSS 4.1f
cpa2 PA2 VSS 4.1f
cpa3 PA3 VSS 4.1f
cpb0 PB0 VSS 4.1f
cpb1 PB1 VSS 4.1f
cpb2 PB2 VSS 4.1f
cpb3 PB3 VSS 4.1f

* word-line drivers, row r = 4 PB + PA
xwl0 PA0 PB0 WLEN WL0 VDD VSS wldriver
xwl1 PA1 PB0 WLEN WL1 VDD VSS wldriver
xwl2 PA2 PB0 WLEN WL2 VDD VSS wldriver
xwl3 PA3 PB0 WLEN WL3 VDD VSS wldriver
xwl4 PA0 PB1 WLEN WL4 VDD VSS wldriver
xwl5 PA1 PB1 WLEN WL5 VDD VSS wldriver
xwl6 PA2 PB1 WLEN WL6 VDD VSS wldriver
xwl7 PA3 PB1 WLEN WL7 VDD VSS wldriver
xwl8 PA0 PB2 WLEN WL8 VDD VSS wldriver
xwl9 PA1 PB2 WLEN WL9 VDD VSS wldriver
xwl10 PA2 PB2 WLEN WL10 VDD VSS wldriver
xwl11 PA3 PB2 WLEN WL11 VDD VSS wldriver
xwl12 PA0 PB3 WLEN WL12 VDD VSS wldriver
xwl13 PA1 PB3 WLEN WL13 VDD VSS wldriver
xwl14 PA2 PB3 WLEN WL14 VDD VSS wldriver
xwl15 PA3 PB3 WLEN WL15 VDD VSS wldriver

.ends
