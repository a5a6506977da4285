* ----------------------------------------------------------------------------
* code_nine.sp  capacitor code 9, bits listed LSB first
* ----------------------------------------------------------------------------
.param code0=1 code1=0 code2=0 code3=1
