gm_core gm at 5 MHz with vcb tuned at 100 kHz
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
vvcb     vcb     0      0.7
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

* ---------------------------------------------------------------- vcb search
* gm falls as vcb rises. The unit gm is the current of one output per volt
* on one input, twice the short current per volt of differential input.
setplot const
let gm_try = 0
let gm_5mhz_us = 0
let gm_goal = 130e-6
let vc_lo = 0.4
let vc_hi = 1.2
let search = 0
while search < 16
  setplot const
  let vc_try = (vc_lo + vc_hi) / 2
  if search = 0
    let vc_try = vc_lo
  end
  if search = 1
    let vc_try = vc_hi
  end
  alter vvcb dc = vc_try
  ac lin 1 100k 100k
  let const.gm_try = 2 * mag(i(vshort)) / mag(v(inp) - v(inn))
  setplot const
  if search = 0
    if gm_try < gm_goal
      echo "error: gm is $&gm_try S at vcb = 0.4 V, below 130 uS"
      quit 1
    end
  end
  if search = 1
    if gm_try > gm_goal
      echo "error: gm is $&gm_try S at vcb = 1.2 V, above 130 uS"
      quit 1
    end
  end
  if search > 1
    if gm_try > gm_goal
      let vc_lo = vc_try
    else
      let vc_hi = vc_try
    end
  end
  let search = search + 1
end
let vcb_v = (vc_lo + vc_hi) / 2
alter vvcb dc = vcb_v
print vcb_v

* ---------------------------------------------------------------- gm at 5 MHz
* The gate lag shows as a fall in magnitude from the 100 kHz value.
ac lin 1 5meg 5meg
let const.gm_5mhz_us = 2e6 * mag(i(vshort)) / mag(v(inp) - v(inn))
setplot const
print gm_5mhz_us
.endc
.end
