noaburst average supply power on alternating reads and writes

.include host.sp
.include ../tests/cases/power.sp
.end
