* vcloop  loop gain of the Vc buffer with its vcb load
* ----------------------------------------------------------------------------
* vcloop.sp  Vc buffer loop gain, opened at fb
* ----------------------------------------------------------------------------

.param vcset = 0.8

* ---------------------------------------------------------------- supplies
vdd    vdd  0    {vdd}
vss    vss  0    0

* ---------------------------------------------------------------- references
.param vcm = 0.875
vref   vcmsrc 0    {vcm}
rref   vcmsrc vcm  1k
iiref  vdd  iref   10u
riref  vdd  iref   20meg

* ---------------------------------------------------------------- buffer
vvc    vcsrc vss dc {vcset}
rvc    vcsrc vc  1k
xbuf   vc   fb   vcb  ib   vdd  vss  vcbuf

* The series source sits at the fb gate, which draws no current, so the
* ratio of the two sides is the whole voltage loop gain.
vinj   fb   vcb  dc 0 ac 1

* ---------------------------------------------------------------- vcb load
* The bias block and the eight gm_core of the filter, each unit with its
* outputs crossed onto its own inputs as Gs is, so that every P1 gate and its
* moving source z load vcb as in the filter. vsense carries the load current
* for load_pf.
vsense vcb  line dc 0
xbias  iref vcm  line bn   bp   bl   bc   ib   vdd  vss  bias
xu1    a1   b1   b1   a1   line vcm  bn   bp   bl   bc   vdd  vss  gm_core
xu2    a2   b2   b2   a2   line vcm  bn   bp   bl   bc   vdd  vss  gm_core
xu3    a3   b3   b3   a3   line vcm  bn   bp   bl   bc   vdd  vss  gm_core
xu4    a4   b4   b4   a4   line vcm  bn   bp   bl   bc   vdd  vss  gm_core
xu5    a5   b5   b5   a5   line vcm  bn   bp   bl   bc   vdd  vss  gm_core
xu6    a6   b6   b6   a6   line vcm  bn   bp   bl   bc   vdd  vss  gm_core
xu7    a7   b7   b7   a7   line vcm  bn   bp   bl   bc   vdd  vss  gm_core
xu8    a8   b8   b8   a8   line vcm  bn   bp   bl   bc   vdd  vss  gm_core

* estimated wire load of the vcb line across the eight units
cwire  line vss  3p

.control
set num_threads=1
save vcb fb vc vsense#branch
set worst_pm = 1000
set worst_ugf = 0
set worst_load = 0
set worst_follow = 0

foreach vcval 0.4 0.8 1.2
  alterparam vcset = $vcval
  reset

  * operating point
  op
  let follow = abs(v(vcb) - v(vc))
  let follow_now = follow * 1000
  if follow_now > $worst_follow
    set worst_follow = $&follow_now
  end
  if follow > 0.02
    echo "vcloop: buffer not following at vc $vcval V, vcb $&v(vcb) V"
    set worst_pm = -1
  end

  * loop gain
  * A buffer that does not follow has no crossover, so the measures below may
  * fail; their const copies then keep the values set here and the margin
  * stays at the -1 of a buffer that does not work.
  setplot const
  let ugf = -1
  let phase_ugf = -180
  let gain_lf = 0
  let cload_f = 0
  ac dec 50 10 1g
  let loop = -v(vcb)/v(fb)
  let loop_db = db(loop)
  let loop_ph = 180/pi*cph(loop)
  let cload = mag(vsense#branch)/(2*pi*frequency*mag(v(vcb)))
  meas ac gain_lf find loop_db at=10
  meas ac ugf when loop_db=0 fall=1
  meas ac phase_ugf find loop_ph at=ugf
  meas ac cload_f find cload at=100k
  let const.ugf = ugf
  let const.phase_ugf = phase_ugf
  let const.gain_lf = gain_lf
  let const.cload_f = cload_f
  setplot const
  if ugf < 0
    echo "vcloop: no crossover at vc $vcval V"
    set worst_pm = -1
  end
  let pm = 180 + phase_ugf
  let ugf_mhz = ugf/1e6
  let load_pf = cload_f*1e12
  echo "vc $vcval V: gain $&gain_lf dB, crossover $&ugf_mhz MHz, margin $&pm deg, load $&load_pf pF"
  if pm < $worst_pm
    set worst_pm = $&pm
    set worst_ugf = $&ugf_mhz
  end
  if load_pf > $worst_load
    set worst_load = $&load_pf
  end
end

echo "pm_deg = $worst_pm"
echo "ugf_mhz = $worst_ugf"
echo "load_pf = $worst_load"
echo "dc_follow_mv = $worst_follow"
.endc
.end
