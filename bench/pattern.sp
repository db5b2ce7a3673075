noaburst random and burst pattern at 100 MHz

.include host.sp
.include ../tests/cases/pattern_100mhz.sp
.include pattern_run.sp
.end
