* ----------------------------------------------------------------------------
* code.sp  capacitor code of the filter
* ----------------------------------------------------------------------------
* Written by design/code_search.py (make code); do not edit by hand.
* Chosen on 2026-12-25 by `signoff sim signoff/yamgmc.toml ac --corner tt --at iref_scale=1`
* at each code of a bisection over codes 0 to 15: code 9 tunes at
* vc_v = 0.7886 V, nearest the 0.7877 V at which
* `signoff sim signoff/yamgmc.toml tcell_gm --corner tt` gives 130 uS.
.param code3=1 code2=0 code1=0 code0=1
.param vc_code=0.7886
