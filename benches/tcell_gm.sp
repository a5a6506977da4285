tcell gm against the series formula
* ----------------------------------------------------------------------------
* tcell_gm.sp  unit gm search, series check and phase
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

setplot const
let gm_us = 0
let gm_low_us = 0
let gm_high_us = 0
let phase_low = 0
let phase_high = 0
let series_us = 0
let i1_ua = 0
let ib_ua = 0
let out_cm_v = 0
let rout_kohm = 0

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

* gm at the ends of the range
alter vvcb dc = vc_floor
ac lin 1 100k 100k
let const.gm_low_us = 2e6 * mag(i(vshort))
setplot const
alter vvcb dc = vc_ceiling
ac lin 1 100k 100k
let const.gm_high_us = 2e6 * mag(i(vshort))
setplot const
alter vvcb dc = vc_v
print gm_low_us
print gm_high_us
print gm_low_us
print gm_high_us

* ---------------------------------------------------------------- unit gm and phase
* phase_deg is the phase at 5 MHz against 100 kHz, positive for a lead.
ac lin 1 100k 100k
let const.gm_us = 2e6 * mag(i(vshort))
let const.phase_low = 180 / pi * cph(i(vshort))
ac lin 1 5meg 5meg
let const.phase_high = 180 / pi * cph(i(vshort))
setplot const
let phase_deg = phase_high - phase_low
print gm_us
print phase_deg

* ---------------------------------------------------------------- series formula
op
let gmn1 = @m.xcore.xtcell.xmn1a.msky130_fd_pr__nfet_01v8_lvt[gm]
let gmp1 = @m.xcore.xtcell.xmp1a.msky130_fd_pr__pfet_01v8_lvt[gm]
let gmn2 = @m.xcore.xtcell.xmn2a.msky130_fd_pr__nfet_01v8_lvt[gm]
let gmp2 = @m.xcore.xtcell.xmp2a.msky130_fd_pr__pfet_01v8_lvt[gm]
let i1_ua = 1e6 * @m.xcore.xtcell.xmn1a.msky130_fd_pr__nfet_01v8_lvt[id]
let ib_ua = i1_ua + 1e6 * @m.xcore.xtcell.xmn2a.msky130_fd_pr__nfet_01v8_lvt[id]
let series_us = 1e6 / (1 / gmn1 + 1 / gmp1 + 1 / gmn2 + 1 / gmp2)
let const.series_us = series_us
let const.i1_ua = i1_ua
let const.ib_ua = ib_ua
let out_cm_v = v(outp)
let const.out_cm_v = out_cm_v
setplot const
let gm_ratio = gm_us / series_us
let ib_ratio = ib_ua / i1_ua
let cm_error_mv = 1e3 * (out_cm_v - 0.875)
print series_us
print gm_ratio
print i1_ua
print ib_ratio
print cm_error_mv

* ---------------------------------------------------------------- output resistance
* Inputs quiet, 1 V across the outputs. Half the differential resistance is
* the resistance of one output, Rcm included.
alter vip acmag = 0
alter vin acmag = 0
alter vshort acmag = 1
ac lin 1 100k 100k
let rout_kohm = 1e-3 / (2 * mag(i(vshort)))
let const.rout_kohm = rout_kohm
setplot const
let gm_rout = gm_us * rout_kohm * 1e-3
print rout_kohm
print gm_rout
.endc
.end
