* vcbiloop  loop gain of the input-unit Vc buffer with its load
* ----------------------------------------------------------------------------
* vcbiloop.sp  vcbufi loop gain, opened at fb
* ----------------------------------------------------------------------------

.param vcset = 0.8 shift = 0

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
* The filter inputs sit at the source common mode, and the buffer of the
* other units drives vcb from the same vc.
vvc    vcsrc vss dc {vcset}
rvc    vcsrc vc  1k
vinp   inp  vcmsrc  dc {shift}
vinn   inn  vcmsrc  dc {shift}
xbufi  vc   fb   vcbi inp  inn  vcm  bp   vdd  vss  vcbufi
xbuf   vc   vcb  vcb  ib   vdd  vss  vcbuf

* The series source sits at the fb gate, which draws no current, so the
* ratio of the two sides is the whole voltage loop gain.
vinj   fb   vcbi dc 0 ac 1

* ---------------------------------------------------------------- vcbi load
* The two Gin units, inputs at the source and outputs crossed as Gs is, with
* the other six units on vcb. vsense carries the load current for load_pf.
vsense vcbi line dc 0
xbias  iref vcm  vcb  bn   bp   bl   bc   ib   vdd  vss  bias
xu1    a1   b1   b1   a1   line vcm  bn   bp   bl   bc   vdd  vss  gm_core
xu2    a2   b2   b2   a2   line vcm  bn   bp   bl   bc   vdd  vss  gm_core
xu3    a3   b3   b3   a3   vcb  vcm  bn   bp   bl   bc   vdd  vss  gm_core
xu4    a4   b4   b4   a4   vcb  vcm  bn   bp   bl   bc   vdd  vss  gm_core
xu5    a5   b5   b5   a5   vcb  vcm  bn   bp   bl   bc   vdd  vss  gm_core
xu6    a6   b6   b6   a6   vcb  vcm  bn   bp   bl   bc   vdd  vss  gm_core
xu7    a7   b7   b7   a7   vcb  vcm  bn   bp   bl   bc   vdd  vss  gm_core
xu8    a8   b8   b8   a8   vcb  vcm  bn   bp   bl   bc   vdd  vss  gm_core

* estimated wire load of the vcbi line to the two input units
cwire  line vss  1p

* Operating point guesses of the buffer loop. At vc = 0.4 V and the cold corners
* Newton needs more than its default 100 iterations from them, and ngspice
* otherwise falls back to a transient.
.nodeset v(vcbi)={vcset + shift} v(fb)={vcset + shift} v(vcb)={vcset}
.option itl1=1000

.control
set num_threads=1
save vcbi fb vc vsense#branch
set worst_pm = 1000
set worst_ugf = 0
set worst_load = 0

set worst_follow = 0

* The ends of the tuning range, moved out by an input common mode 50 mV low
* at 0.4 V and 50 mV high at 1.2 V
foreach vcval 0.4 0.8 1.2
  set shiftval = 0
  if $vcval < 0.6
    set shiftval = -0.05
  end
  if $vcval > 1
    set shiftval = 0.05
  end
  alterparam vcset = $vcval
  alterparam shift = $shiftval
  reset

  * operating point
  op
  let follow = abs(v(vcbi) - v(vc) - $shiftval)
  let follow_mv = follow * 1000
  if follow_mv > $worst_follow
    set worst_follow = $&follow_mv
  end
  if follow > 0.02
    echo "vcbiloop: buffer not following at vc $vcval V, vcbi $&v(vcbi) V"
    set worst_pm = -1
  end

  * loop gain
  ac dec 50 10 1g
  let loop = -v(vcbi)/v(fb)
  let loop_db = db(loop)
  let loop_ph = 180/pi*cph(loop)
  let cload = mag(vsense#branch)/(2*pi*frequency*mag(v(vcbi)))
  meas ac gain_lf find loop_db at=10
  meas ac ugf when loop_db=0 fall=1
  meas ac phase_ugf find loop_ph at=ugf
  meas ac cload_f find cload at=100k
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
echo "follow_error_mv = $worst_follow"
.endc
.end
