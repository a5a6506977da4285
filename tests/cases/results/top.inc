* top.inc  the filter under test
xdut inp inn outp outn vc vcm iref code3 code2 code1 code0 vdd vss yamgmc
