* ----------------------------------------------------------------------------
* code.sp  capacitor code of the filter
* ----------------------------------------------------------------------------
* Written by design/code_search.py (make code); do not edit by hand.
* Chosen on 2026-12-24 by `signoff sim signoff/yamgmc.toml ac --corner tt` at each
* code of a bisection over codes 1 to 14: code 1 tunes at vc_v = 0.7323 V,
* nearest the 0.7344 V at which `signoff sim signoff/yamgmc.toml tcell_gm --corner tt`
* gives 130 uS.
.param code3=0 code2=0 code1=0 code0=1
