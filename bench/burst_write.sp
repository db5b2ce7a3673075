noaburst four parked words landed by one word-line pulse

.include host.sp
.include ../tests/cases/burst_write.sp
.end
