* ----------------------------------------------------------------------------
* code_short.sp  capacitor code with code1 missing
* ----------------------------------------------------------------------------
.param code3=0 code2=0 code0=1
