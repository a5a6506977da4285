* biasloop  loop gain of the replica load loop in bias
* ----------------------------------------------------------------------------
* biasloop.sp  replica load loop gain, opened at the load gate
* ----------------------------------------------------------------------------

.param vcset = 0.6 vcm = 0.875

* Supplies and references
vdd    vdd     0  {vdd}
vss    vss     0  0
vref   vcmsrc  0  {vcm}
rref   vcmsrc  vcm  1k
iiref  vdd     iref  10u
riref  vdd     iref  20meg
vvcb   vcbsrc  0  {vcset}
rvcb   vcbsrc  vcb  1k

* The bias block sets bn, bp and bc; its own replica drives a spare line.
xbias  iref vcm  vcb  bn   bp   blspare bc   ivc  vdd  vss  bias
rivc   ivc  vss  60k

* Opened replica loop. The series source sits at the follower gate, which draws
* no current, so the ratio of its two sides is the whole loop gain.
xrep   vcm  vcb  bn   bp   bc   rd   rg   bl   vdd  vss  bias_replica
vinj   rg   rd   dc 0  ac 1

* The load line of the eight units, outputs crossed onto their inputs as Gs is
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
save rd rg bl

* Both ends of the datasheet's Vc operating range and two points between, one
* raw file each for the signed margin of the yamgmc package. Below about 0.5 V
* the loads cannot carry the replica N1 current and the loop stops regulating.
let index = 0
foreach vcval 0.6 0.7 0.8 1.0
  alterparam vcset = $vcval
  reset
  let index = index + 1
  ac dec 40 1k 1g
  set rawfile = biasloop{$&index}.raw
  write $rawfile v(rd) v(rg)
end
.endc
.end
