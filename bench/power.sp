noaburst average supply power on alternating reads and writes

* Every access goes to another row than the one before, every DIN bit toggles from one write
* to the next and every DOUT bit from one read to the next, so no held read or DOUT hit can
* lower the figure. The stimulus generator refuses a sequence that breaks this.

.include host.sp
.include ../tests/cases/power.sp
.end
