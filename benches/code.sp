* ----------------------------------------------------------------------------
* code.sp  capacitor code of the filter
* ----------------------------------------------------------------------------
* Written by design/code_search.py (make code); do not edit by hand.
* Chosen on 2026-12-23 by `signoff sim signoff/yamgmc.toml ac --corner tt` at each
* code of a bisection over codes 1 to 14: code 1 tunes at vc_v = 0.5556 V,
* nearest 0.8 V.
.param code3=0 code2=0 code1=0 code0=1
