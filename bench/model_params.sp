noaburst model parameters from a whole-macro read run

.include host.sp
.include ../tests/cases/model_params.sp
.end
