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

* Opened replica loop. The series source sits at the load gate, which draws
* no current, so the ratio of its two sides is the whole loop gain.
xrep   vcm  vcb  bn   bp   bc   blf  blg  bl   vdd  vss  bias_replica
vinj   blg  blf  dc 0  ac 1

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
save blf blg bl
setplot const
let pm_deg = 1000
let ugf_mhz = 0
let gain_db = 0
let pm_try = 0
let ugf_try = 0
let dc_try = 0

* Vc span of the corners' tuned values and both ends of the range
foreach vcval 0.45 0.6 0.8 1.0
  alterparam vcset = $vcval
  reset
  ac dec 40 1k 1g
  let loop = -v(blf) / v(blg)
  let loop_db = db(loop)
  let loop_deg = 180 / pi * cph(loop)
  let const.dc_try = loop_db[0]
  meas ac ugf_try when loop_db=0 fall=1
  let const.ugf_try = ugf_try
  meas ac phase_try find loop_deg at=ugf_try
  let const.pm_try = 180 + phase_try - 360 * floor((loop_deg[0] + 180) / 360)
  setplot const
  echo "vcb = $vcval V: dc gain $&dc_try dB, crossover $&ugf_try Hz, margin $&pm_try deg"
  if pm_try < pm_deg
    let pm_deg = pm_try
    let ugf_mhz = ugf_try / 1e6
    let gain_db = dc_try
  end
end

print pm_deg ugf_mhz gain_db
.endc
.end
