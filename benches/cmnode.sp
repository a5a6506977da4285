gm_core output common mode pushed high and low
* ----------------------------------------------------------------------------
* cmnode.sp  CM clamp hold and recovery of one gm_core
* ----------------------------------------------------------------------------

.param vcm=0.875 vcb_set=0.73

* vcb_set is near the tuned value at tt. The clamps and the CMFB do not need
* a tuned unit, so this bench skips the search.

* ---------------------------------------------------------------- supplies
vsupply  vdd     0      {vdd}
vground  vss     0      0
vref     vcmsrc  0      {vcm}
rref     vcmsrc  vcm    1k
iiref    vdd     iref   10u
riref    vdd     iref   20meg
vvcb     vcb     0      {vcb_set}
rivc     ivc     vss    60k

* ---------------------------------------------------------------- unit
xbias    iref  vcm  vcb  bn  bp  bl  bc  ivc  vdd  vss  bias
xcore    vcm   vcm  outp  outn  vcb  vcm  bn  bp  bl  bc  vdd  vss  gm_core

* Node 2 of the filter carries about 5 pF per side
cnodep   outp  vss  5p
cnoden   outn  vss  5p

* ---------------------------------------------------------------- push
* 40 uA into each output is what a 0.3 V input CM error drives through one
* unit gm. Without the clamps either push takes the outputs to a rail.
ipushp   vss  outp  pwl(0 0 2u 0 2.05u 40u 7u 40u 7.05u 0 12u 0 12.05u -40u 17u -40u 17.05u 0)
ipushn   vss  outn  pwl(0 0 2u 0 2.05u 40u 7u 40u 7.05u 0 12u 0 12.05u -40u 17u -40u 17.05u 0)

.control
set num_threads=1
tran 5n 27u
let cm_dev = (v(outp) + v(outn)) / 2 - 0.875

* ---------------------------------------------------------------- figures
* Ripple is the peak-to-peak CM during the last microsecond of either push,
* which shows a limit cycle of the clamps. Recovery is the last time after a release that the CM is more than 10 mV
* from its final value, measured from the release.
meas tran cm_end    avg cm_dev from=25u to=27u
meas tran hold_high avg cm_dev from=6u to=7u
meas tran hold_low  avg cm_dev from=16u to=17u
meas tran high_max  max cm_dev from=6u to=7u
meas tran high_min  min cm_dev from=6u to=7u
meas tran low_max   max cm_dev from=16u to=17u
meas tran low_min   min cm_dev from=16u to=17u
let settle = abs(cm_dev - cm_end) gt 0.01
let late_high = settle * (time gt 7.05e-6) * (time lt 12e-6) * time
let late_low = settle * (time gt 17.05e-6) * (time lt 27e-6) * time
let recover_high_us = 1e6 * (vecmax(late_high) - 7.05e-6)
let recover_low_us = 1e6 * (vecmax(late_low) - 17.05e-6)
let clamp_high_mv = 1e3 * hold_high
let clamp_low_mv = 1e3 * hold_low
let cm_error_mv = 1e3 * cm_end
let ripple_mv = 1e3 * max(high_max - high_min, low_max - low_min)
print clamp_high_mv
print clamp_low_mv
print recover_high_us
print recover_low_us
print cm_error_mv
print ripple_mv
if recover_high_us > 4.5
  echo "error: the common mode has not settled 4.5 us after the high push"
  quit 1
end
if recover_low_us > 9.5
  echo "error: the common mode has not settled 9.5 us after the low push"
  quit 1
end
.endc
.end
