* ----------------------------------------------------------------------------
* code_garbled.sp  capacitor code with one bit not a logic level
* ----------------------------------------------------------------------------
.param code3=0 code2=x code1=0 code0=1
