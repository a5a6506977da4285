* vcloop  loop gain of the Vc buffer with its vcb load
* ----------------------------------------------------------------------------
* vcloop.sp  Vc buffer loop gain, opened at fb
* ----------------------------------------------------------------------------

.param vcset = 0.8

* ---------------------------------------------------------------- load size
* One P1 of a transconductor half, 16 of them on vcb
.param p1w  = 440
.param p1l  = 3
.param p1nf = 22
.param p1ad = {0.29*p1w*(p1nf+1)/(2*p1nf)}
.param p1pd = {(0.29+p1w/p1nf)*(p1nf+1)}
.param i1   = 20u

* ---------------------------------------------------------------- supplies
vdd    vdd  0    {vdd}
vss    vss  0    0

* ---------------------------------------------------------------- bias feed
* PMOS mirror in place of the bias block output
iref   pref vss  10u
xpref  pref pref vdd  vdd  sky130_fd_pr__pfet_01v8 w=20 l=2 nf=2 ad=4.35 as=4.35 pd=30.87 ps=30.87
xpib   ib   pref vdd  vdd  sky130_fd_pr__pfet_01v8 w=20 l=2 nf=2 ad=4.35 as=4.35 pd=30.87 ps=30.87

* ---------------------------------------------------------------- buffer
vvc    vcsrc vss dc {vcset}
rvc    vcsrc vc  1k
xbuf   vc   fb   vcb  ib   vdd  vss  vcbuf

* The series source sits at the fb gate, which draws no current, so the
* ratio of the two sides is the whole voltage loop gain.
vinj   fb   vcb  dc 0 ac 1

* ---------------------------------------------------------------- vcb load
* vsense carries the load current for load_pf. z is held at AC ground,
* which puts the whole P1 gate capacitance on vcb.
vsense vcb  line dc 0
iz     vdd  z    {16*i1}
cz     z    vss  1u
xp1_1  vss  line z    z    sky130_fd_pr__pfet_01v8_lvt w={p1w} l={p1l} nf={p1nf} ad={p1ad} as={p1ad} pd={p1pd} ps={p1pd}
xp1_2  vss  line z    z    sky130_fd_pr__pfet_01v8_lvt w={p1w} l={p1l} nf={p1nf} ad={p1ad} as={p1ad} pd={p1pd} ps={p1pd}
xp1_3  vss  line z    z    sky130_fd_pr__pfet_01v8_lvt w={p1w} l={p1l} nf={p1nf} ad={p1ad} as={p1ad} pd={p1pd} ps={p1pd}
xp1_4  vss  line z    z    sky130_fd_pr__pfet_01v8_lvt w={p1w} l={p1l} nf={p1nf} ad={p1ad} as={p1ad} pd={p1pd} ps={p1pd}
xp1_5  vss  line z    z    sky130_fd_pr__pfet_01v8_lvt w={p1w} l={p1l} nf={p1nf} ad={p1ad} as={p1ad} pd={p1pd} ps={p1pd}
xp1_6  vss  line z    z    sky130_fd_pr__pfet_01v8_lvt w={p1w} l={p1l} nf={p1nf} ad={p1ad} as={p1ad} pd={p1pd} ps={p1pd}
xp1_7  vss  line z    z    sky130_fd_pr__pfet_01v8_lvt w={p1w} l={p1l} nf={p1nf} ad={p1ad} as={p1ad} pd={p1pd} ps={p1pd}
xp1_8  vss  line z    z    sky130_fd_pr__pfet_01v8_lvt w={p1w} l={p1l} nf={p1nf} ad={p1ad} as={p1ad} pd={p1pd} ps={p1pd}
xp1_9  vss  line z    z    sky130_fd_pr__pfet_01v8_lvt w={p1w} l={p1l} nf={p1nf} ad={p1ad} as={p1ad} pd={p1pd} ps={p1pd}
xp1_10 vss  line z    z    sky130_fd_pr__pfet_01v8_lvt w={p1w} l={p1l} nf={p1nf} ad={p1ad} as={p1ad} pd={p1pd} ps={p1pd}
xp1_11 vss  line z    z    sky130_fd_pr__pfet_01v8_lvt w={p1w} l={p1l} nf={p1nf} ad={p1ad} as={p1ad} pd={p1pd} ps={p1pd}
xp1_12 vss  line z    z    sky130_fd_pr__pfet_01v8_lvt w={p1w} l={p1l} nf={p1nf} ad={p1ad} as={p1ad} pd={p1pd} ps={p1pd}
xp1_13 vss  line z    z    sky130_fd_pr__pfet_01v8_lvt w={p1w} l={p1l} nf={p1nf} ad={p1ad} as={p1ad} pd={p1pd} ps={p1pd}
xp1_14 vss  line z    z    sky130_fd_pr__pfet_01v8_lvt w={p1w} l={p1l} nf={p1nf} ad={p1ad} as={p1ad} pd={p1pd} ps={p1pd}
xp1_15 vss  line z    z    sky130_fd_pr__pfet_01v8_lvt w={p1w} l={p1l} nf={p1nf} ad={p1ad} as={p1ad} pd={p1pd} ps={p1pd}
xp1_16 vss  line z    z    sky130_fd_pr__pfet_01v8_lvt w={p1w} l={p1l} nf={p1nf} ad={p1ad} as={p1ad} pd={p1pd} ps={p1pd}

* estimated wire load of the vcb line across the eight units
cwire  line vss  3p

.control
set num_threads=1
save vcb fb vc vsense#branch
set worst_pm = 1000
set worst_ugf = 0
set worst_load = 0

foreach vcval 0.4 0.8 1.2
  alterparam vcset = $vcval
  reset

  * operating point
  op
  let follow = abs(v(vcb) - v(vc))
  if follow > 0.02
    echo "vcloop: buffer not following at vc $vcval V, vcb $&v(vcb) V"
    set worst_pm = -1
  end

  * loop gain
  ac dec 50 10 1g
  let loop = -v(vcb)/v(fb)
  let loop_db = db(loop)
  let loop_ph = 180/pi*cph(loop)
  let cload = mag(vsense#branch)/(2*pi*frequency*mag(v(vcb)))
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
.endc
.end
