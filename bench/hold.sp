noaburst held-bitline differential on the fourth word of a burst read

.include host.sp
.include ../tests/cases/hold.sp
.end
