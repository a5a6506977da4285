* ----------------------------------------------------------------------------
* code.sp  capacitor code of the filter, placeholder before the search
* ----------------------------------------------------------------------------
.param code3=1 code2=0 code1=0 code0=0
