* ----------------------------------------------------------------------------
* code.sp  capacitor code of the filter
* ----------------------------------------------------------------------------
* Written by design/code_search.py (make code); do not edit by hand.
* Chosen on 2026-12-23 by `signoff sim signoff/yamgmc.toml ac --corner tt` at each
* code of a bisection over codes 1 to 14: code 7 tunes at vc_v = 0.5218 V,
* nearest the 0.5209 V at which `signoff sim signoff/yamgmc.toml tcell_gm --corner tt`
* gives 130 uS.
.param code3=0 code2=1 code1=1 code0=1
