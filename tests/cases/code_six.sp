* ----------------------------------------------------------------------------
* code_six.sp  capacitor code 6, bits listed MSB first
* ----------------------------------------------------------------------------
.param code3=0 code2=1 code1=1 code0=0
