noaburst open row left idle for 1 us, then read and written

.include host.sp
.include ../tests/cases/long_idle.sp
.end
