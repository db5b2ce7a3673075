noaburst parked words held through a stopped clock, then landed and read back

.include host.sp
.include ../tests/cases/stopped_clock.sp
.end
