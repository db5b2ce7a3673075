noaburst read energy per word, random against four-word bursts

.include host.sp
.include ../tests/cases/energy.sp
.end
