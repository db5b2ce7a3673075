noaburst clock-to-DOUT read access time

.include host.sp
.include ../tests/cases/access.sp
.end
