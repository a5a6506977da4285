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

* ---------------------------------------------------------------- vcb search
* gm falls as vcb rises. The unit gm is the current of one output per volt
* on one input, twice the short current per volt of differential input.
setplot const
let gm_try = 0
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
  let gm_try = 2 * mag(i(vshort))
  let const.gm_try = gm_try
  setplot const
  if search = 0
    let gm_low_us = 1e6 * gm_try
  end
  if search = 1
    let gm_high_us = 1e6 * gm_try
  end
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
let vc_v = (vc_lo + vc_hi) / 2
alter vvcb dc = vc_v
print vc_v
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
