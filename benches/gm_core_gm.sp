gm_core gm at 5 MHz at a fixed vcb
* ----------------------------------------------------------------------------
* gm_core_gm.sp  unit gm of gm_core at 5 MHz
* ----------------------------------------------------------------------------
.include ../cells/bias.spice

.param vcm=0.875

* ---------------------------------------------------------------- supplies
vsupply  vdd     0      {vdd}
vground  vss     0      0
vref     vcmsrc  0      {vcm}
rref     vcmsrc  vcm    1k
iiref    vdd     iref   10u
riref    vdd     iref   20meg
* 0.735 V gives about 131 uS at 100 kHz at tt on the extracted core.
vvcb     vcb     0      0.735
rivc     ivc     vss    60k

* ---------------------------------------------------------------- unit
* Inputs are fed through 6.5 kOhm, the impedance of node 2 at 5 MHz, and
* the outputs carry the node 2 capacitance to vss. The outputs are shorted
* together, so the short carries the output current.
xbias    iref  vcm  vcb  bn  bp  bl  bc  ivc  vdd  vss  bias
vip      ipsrc vcm  dc 0  ac 0.5
vin      insrc vcm  dc 0  ac 0.5 180
rip      ipsrc inp  6.5k
rin      insrc inn  6.5k
xcore    inp   inn  outp  outn  vcb  vcm  bn  bp  bl  bc  vdd  vss  gm_core
cloadp   outp  vss  4.9p
cloadn   outn  vss  4.9p
vshort   outp  outn  dc 0  ac 0

.control
set num_threads=1

* ---------------------------------------------------------------- unit gm
* The unit gm is the current of one output per volt on one input, twice the
* short current per volt of differential input at the pins. phase_deg is the
* phase at 5 MHz against 100 kHz, positive for a lead.
setplot const
let gm_100k_us = 0
let gm_5mhz_us = 0
let phase_low = 0
let phase_high = 0
ac lin 1 100k 100k
let const.gm_100k_us = 2e6 * mag(i(vshort)) / mag(v(inp) - v(inn))
let const.phase_low = 180 / pi * cph(i(vshort) / (v(inp) - v(inn)))
ac lin 1 5meg 5meg
let const.gm_5mhz_us = 2e6 * mag(i(vshort)) / mag(v(inp) - v(inn))
let const.phase_high = 180 / pi * cph(i(vshort) / (v(inp) - v(inn)))
setplot const
let phase_deg = phase_high - phase_low
print gm_100k_us
print gm_5mhz_us
print phase_deg
.endc
.end
