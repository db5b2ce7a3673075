noaburst four-word burst read for the trim search

.include ../host.sp
.include ../../tests/cases/trim/burst.sp
.include ../pattern_run.sp
.end
