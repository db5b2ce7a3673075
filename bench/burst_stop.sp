noaburst burst read, one cycle with BURST_EN low, a long clock stop and a read of the same row

.include host.sp
.include ../tests/cases/burst_stop.sp
.end
