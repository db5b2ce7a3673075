noaburst random and burst pattern at 150 MHz

.include host.sp
.include ../tests/cases/pattern_150mhz.sp
.include pattern_run.sp
.end
