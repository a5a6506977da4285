tcell headroom at the two-tone peak
* ----------------------------------------------------------------------------
* headroom.sp  x and z margins at vcm +/- 105 mV
* ----------------------------------------------------------------------------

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
xbias    iref  vcm  vcb  bn  bp  bl  bc  ivc  vdd  vss  bias
vip      inp   vcm  dc 0  ac 0.5
vin      inn   vcm  dc 0  ac 0.5 180
* The drawn gm_core keeps no device names to probe, so the unit here is the
* schematic tcell with its cmfb. Its clamps stay off with the outputs at vcm.
.include ../cells/tcell.spice
.include ../cells/cmfb.spice
.subckt unit inp inn outp outn vcb vcm bn bp bl bc vdd vss
xtcell   inp   inn  outp  outn  vcb  trim  bn  bp  bl  bc  vdd  vss  tcell
xcmfb    outp  outn  cm    cm    vcm  trim  bn  bp  bl  bc  vdd  vss  cmfb
.ends unit
xcore    inp   inn  outp  outn  vcb  vcm  bn  bp  bl  bc  vdd  vss  unit

* The short holds the differential output at zero for DC and AC, and the
* CMFB holds the common mode, so the short carries the unit output current.
vshort   outp  outn  dc 0  ac 0

.control
set num_threads=1

* ---------------------------------------------------------------- vcb search
* gm falls as vcb rises on the useful branch. The search starts at the
* nominal vcb and steps outward by 50 mV until gm brackets 130 uS, then
* bisects. At ff_cold gm peaks near vcb = 0.5 V, so a bracket from 0.4 V
* would start on the wrong branch. It fails at 0.4 or 1.2 V without a
* bracket, and when gm turns over before the bracket. The unit gm is the
* current of one output per volt on one input, twice the short current per
* volt of differential input.
setplot const
let gm_try = 0
let gm_goal = 130e-6
let vc_floor = 0.4
let vc_ceiling = 1.2
let vc_step = 0.05
let vc_try = 0.735
let vc_prev = vc_try
let gm_prev = 0
let vc_lo = vc_try
let vc_hi = vc_try
let direction = 0
let stage = 0
let halvings = 0
let count = 0
while count < 32
  setplot const
  alter vvcb dc = vc_try
  ac lin 1 100k 100k
  let gm_try = 2 * mag(i(vshort))
  let const.gm_try = gm_try
  setplot const

  * First point sets the direction, then steps, then halvings
  if stage = 0
    let direction = -1
    if gm_try > gm_goal
      let direction = 1
    end
    let stage = 1
  else
    if stage = 1
      if direction > 0
        if gm_try > gm_prev
          echo "error: gm rose with vcb before it fell to 130 uS (vcb in V, gm in S)"
          print vc_try gm_try
          quit 1
        end
        if gm_try <= gm_goal
          let vc_lo = vc_prev
          let vc_hi = vc_try
          let stage = 2
        end
      else
        if gm_try < gm_prev
          echo "error: gm fell with vcb before it rose to 130 uS, past the gm peak (vcb in V, gm in S)"
          print vc_try gm_try
          quit 1
        end
        if gm_try >= gm_goal
          let vc_lo = vc_try
          let vc_hi = vc_prev
          let stage = 2
        end
      end
    else
      if gm_try > gm_goal
        let vc_lo = vc_try
      else
        let vc_hi = vc_try
      end
      let halvings = halvings + 1
    end
  end
  if halvings >= 12
    break
  end

  * Next point
  if stage = 1
    if direction > 0
      if vc_try > vc_ceiling - 1e-6
        echo "error: gm stays above 130 uS up to vcb = 1.2 V (S)"
        print gm_try
        quit 1
      end
    else
      if vc_try < vc_floor + 1e-6
        echo "error: gm stays below 130 uS down to vcb = 0.4 V (S)"
        print gm_try
        quit 1
      end
    end
    let vc_prev = vc_try
    let gm_prev = gm_try
    let vc_try = vc_try + direction * vc_step
    if vc_try > vc_ceiling
      let vc_try = vc_ceiling
    end
    if vc_try < vc_floor
      let vc_try = vc_floor
    end
  else
    let vc_try = (vc_lo + vc_hi) / 2
  end
  let count = count + 1
end
setplot const
if halvings < 12
  echo "error: the vcb search ran out of points"
  quit 1
end
let vc_v = (vc_lo + vc_hi) / 2
alter vvcb dc = vc_v
print vc_v

* ---------------------------------------------------------------- two-tone peak
* Margin is the voltage across an IB device less its own vdsat. Half a takes
* the high input, which lifts z, and half b the low one, which drops x.
alter vip dc = 0.105
alter vin dc = -0.105
save xcore.xtcell.xa xcore.xtcell.xb xcore.xtcell.za xcore.xtcell.zb vdd
save @m.xcore.xtcell.xmsnka.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xcore.xtcell.xmsnkb.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xcore.xtcell.xmsrca.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xcore.xtcell.xmsrcb.msky130_fd_pr__pfet_01v8[vdsat]
tran 10n 4u
meas tran xa_v   find v(xcore.xtcell.xa) at=4u
meas tran xb_v   find v(xcore.xtcell.xb) at=4u
meas tran za_v   find v(xcore.xtcell.za) at=4u
meas tran zb_v   find v(xcore.xtcell.zb) at=4u
meas tran vdd_v  find v(vdd) at=4u
meas tran sat_na find @m.xcore.xtcell.xmsnka.msky130_fd_pr__nfet_01v8[vdsat] at=4u
meas tran sat_nb find @m.xcore.xtcell.xmsnkb.msky130_fd_pr__nfet_01v8[vdsat] at=4u
meas tran sat_pa find @m.xcore.xtcell.xmsrca.msky130_fd_pr__pfet_01v8[vdsat] at=4u
meas tran sat_pb find @m.xcore.xtcell.xmsrcb.msky130_fd_pr__pfet_01v8[vdsat] at=4u
let x_margin_v = min(xa_v - sat_na, xb_v - sat_nb)
let z_margin_v = min(vdd_v - za_v - abs(sat_pa), vdd_v - zb_v - abs(sat_pb))
let x_low_v = min(xa_v, xb_v)
let z_high_v = max(za_v, zb_v)
print x_low_v
print z_high_v
print x_margin_v
print z_margin_v
.endc
.end
