* biasring  load bias line after the supply ramp
* ----------------------------------------------------------------------------
* biasring.sp  bl ringing after a 1 us supply ramp
* ----------------------------------------------------------------------------

.param vcm = 0.875

* Ramped supply and references
vdd    vdd     0  dc 0  pwl(0 0 1u {vdd})
vss    vss     0  0
vref   vcmsrc  0  {vcm}
rref   vcmsrc  vcm  1k
iiref  vdd     iref  10u
riref  vdd     iref  20meg
vvcb   vcbsrc  0  0.6
rvcb   vcbsrc  vcb  1k

* Bias block with the load line of the eight units
xbias  iref vcm  vcb  bn   bp   bl   bc   ivc  vdd  vss  bias
rivc   ivc  vss  60k
xu1    a1   b1   b1   a1   vcb  vcm  bn   bp   bl   bc   vdd  vss  gm_core
xu2    a2   b2   b2   a2   vcb  vcm  bn   bp   bl   bc   vdd  vss  gm_core
xu3    a3   b3   b3   a3   vcb  vcm  bn   bp   bl   bc   vdd  vss  gm_core
xu4    a4   b4   b4   a4   vcb  vcm  bn   bp   bl   bc   vdd  vss  gm_core
xu5    a5   b5   b5   a5   vcb  vcm  bn   bp   bl   bc   vdd  vss  gm_core
xu6    a6   b6   b6   a6   vcb  vcm  bn   bp   bl   bc   vdd  vss  gm_core
xu7    a7   b7   b7   a7   vcb  vcm  bn   bp   bl   bc   vdd  vss  gm_core
xu8    a8   b8   b8   a8   vcb  vcm  bn   bp   bl   bc   vdd  vss  gm_core
cwire  bl   vss  1p

.control
set num_threads=1
save bl xbias.xrep.blf
tran 2n 8u 0 2n uic

* Ringing is the swing of bl over the last 3 us, and settling the last time
* that bl is more than 2 mV from its final value.
meas tran bl_final avg v(bl) from=7.5u to=8u
meas tran bl_max max v(bl) from=5u to=8u
meas tran bl_min min v(bl) from=5u to=8u
let bl_ring_mv = (bl_max - bl_min) * 1000
let error = abs(v(bl) - bl_final)
meas tran bl_settle_s when error=2m fall=last
let bl_settle_us = bl_settle_s * 1e6
print bl_final bl_ring_mv bl_settle_us
.endc
.end
