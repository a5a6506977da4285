gm_core gm against the control voltage
* ----------------------------------------------------------------------------
* gm_vc.sp  unit gm of gm_core swept over vcb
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
vvcb     vcb     0      0.735
rivc     ivc     vss    60k

* ---------------------------------------------------------------- unit
* The same unit, source and load as the gm_5mhz row of gm_core: inputs
* through the impedance of node 2, outputs shorted together.
xbias    iref  vcm  vcb  bn  bp  bl  bc  ivc  vdd  vss  bias
vip      ipsrc vcm  dc 0  ac 0.5
vin      insrc vcm  dc 0  ac 0.5 180
rip      ipsrc inp  6.5k
rin      insrc inn  6.5k
xcore    inp   inn  outp  outn  vcb  vcm  bn  bp  bl  bc  vdd  vss  gm_core
cloadp   outp  vss  4.9p
cloadn   outn  vss  4.9p
vshort   outp  outn  dc 0  ac 0

.save v(inp) v(inn) v(outp) v(vcm) i(vshort)

.control
set num_threads=1

* ---------------------------------------------------------------- sweep
* 0.4 to 1.2 V in 25 mV steps, gm at 100 kHz and the output common mode
setplot const
let points = 33
let vc_list = vector(points)
let gm_list = vector(points)
let cm_list = vector(points)
let gm_point = 0
let cm_point = 0
let k = 0
while k < points
  setplot const
  let vc_try = 0.4 + 0.025 * k
  alter vvcb dc = vc_try
  ac lin 1 100k 100k
  let const.gm_point = 2e6 * mag(i(vshort)) / mag(v(inp) - v(inn))
  let const.cm_point = 1e3 * (real(v(outp)) - real(v(vcm)))
  setplot const
  let vc_list[k] = vc_try
  let gm_list[k] = gm_point
  let cm_list[k] = cm_point
  let k = k + 1
end

setplot new
let vc_v = const.vc_list
let gm_us = const.gm_list
let out_cm_mv = const.cm_list
setscale vc_v
write gm_vc.raw vc_v gm_us out_cm_mv

setplot const
let gm_low_us = gm_list[0]
let gm_high_us = gm_list[points - 1]
print gm_low_us gm_high_us
.endc
.end
