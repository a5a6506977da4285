yamgmc capacitor bank steps and switch corner
* ----------------------------------------------------------------------------
* capbank.sp  differential capacitance of the node 1 bank per code
* ----------------------------------------------------------------------------
.include ../cells/yamgmc.spice

.param vcm=0.875

* Supply and code levels
vsupply  vdd  0  {vdd}
vground  vss  0  0
vsel3    sel3  0  0
vsel2    sel2  0  0
vsel1    sel1  0  0
vsel0    sel0  0  0
bcode3   code3  0  v = v(vdd) * v(sel3)
bcode2   code2  0  v = v(vdd) * v(sel2)
bcode1   code1  0  v = v(vdd) * v(sel1)
bcode0   code0  0  v = v(vdd) * v(sel0)

* Bank of node 1 under test
vbp   bp  0  dc {vcm}  ac 0.5
vbn   bn  0  dc {vcm}  ac 0.5 180
xbank bp  bn  code3 code2 code1 code0 vdd vss  capbank lsb_w={c1_lsb_w}

* Fixed MIM of node 1, as drawn in the top
vfp   fp  0  dc {vcm}  ac 0.5
vfn   fn  0  dc {vcm}  ac 0.5 180
xfa   fp  fn  sky130_fd_pr__cap_mim_m3_1 w={c1_fixed_w} l={c1_fixed_w}
xfb   fn  fp  sky130_fd_pr__cap_mim_m3_1 w={c1_fixed_w} l={c1_fixed_w}
xfc   fp  fn  sky130_fd_pr__cap_mim_m3_1 w={c1_fixed_w} l={c1_fixed_w}
xfd   fn  fp  sky130_fd_pr__cap_mim_m3_1 w={c1_fixed_w} l={c1_fixed_w}

* One LSB square, the drawn reference for the step
vrp   rp  0  dc {vcm}  ac 0.5
vrn   rn  0  dc {vcm}  ac 0.5 180
xref  rp  rn  sky130_fd_pr__cap_mim_m3_1 w={c1_lsb_w} l={c1_lsb_w}

.control
set num_threads=1
setplot const
let cap = vector(16)
let cfixed = 0
let cref = 0
let yoff_re = 0
let yoff_im = 0
let ybranch_re = 0
let ybranch_im = 0
let fmeas = 1e6
let fhigh = 50e6

* ============================================================================
* Capacitance per code at vcm
* ============================================================================
let code = 0
while code < 16
  setplot const
  let bit3 = floor(code / 8)
  let bit2 = floor((code - 8 * bit3) / 4)
  let bit1 = floor((code - 8 * bit3 - 4 * bit2) / 2)
  let bit0 = code - 8 * bit3 - 4 * bit2 - 2 * bit1
  alter vsel3 dc = bit3
  alter vsel2 dc = bit2
  alter vsel1 dc = bit1
  alter vsel0 dc = bit0
  ac lin 1 1meg 1meg
  let ydiff = (i(vbn) - i(vbp)) / 2
  let const.cap[const.code] = imag(ydiff) / (2 * pi * const.fmeas)
  let const.cfixed = imag((i(vfn) - i(vfp)) / 2) / (2 * pi * const.fmeas)
  let const.cref = imag((i(vrn) - i(vrp)) / 2) / (2 * pi * const.fmeas)
  setplot const
  let code = code + 1
end

setplot const
let total = cap + cfixed
let nominal = (total[0] + total[15]) / 2
let step = vector(15)
let k = 0
while k < 15
  let step[k] = total[k + 1] - total[k]
  let k = k + 1
end
let mean_step = (cap[15] - cap[0]) / 15
let step_min_pct = 100 * vecmin(step) / nominal
let step_max_pct = 100 * vecmax(step) / nominal
let span_lo = total[0] / nominal
let span_hi = total[15] / nominal
let code0_ratio = cap[0] / (2 * cref)
let step_ratio = mean_step / (2 * cref)
let c_nominal_pf = nominal * 1e12

* ============================================================================
* Switch corner of each bit at vcm - 0.1, vcm and vcm + 0.1 V
* ============================================================================
* The branch of bit k is the admittance added by switching it on, and for a
* series R and C the ratio of its real to imaginary part is w*R*C.
let ron_c = 1e12
let level = 0
while level < 3
  setplot const
  let dc_level = 0.775 + 0.1 * level
  alter vbp dc = dc_level
  alter vbn dc = dc_level
  alter vsel3 dc = 0
  alter vsel2 dc = 0
  alter vsel1 dc = 0
  alter vsel0 dc = 0
  ac lin 1 50meg 50meg
  let const.yoff_re = real(i(vbn) - i(vbp)) / 2
  let const.yoff_im = imag(i(vbn) - i(vbp)) / 2
  setplot const
  let bit = 0
  while bit < 4
    setplot const
    alter vsel3 dc = 0
    alter vsel2 dc = 0
    alter vsel1 dc = 0
    alter vsel0 dc = 0
    if bit = 0
      alter vsel0 dc = 1
    end
    if bit = 1
      alter vsel1 dc = 1
    end
    if bit = 2
      alter vsel2 dc = 1
    end
    if bit = 3
      alter vsel3 dc = 1
    end
    ac lin 1 50meg 50meg
    let const.ybranch_re = real(i(vbn) - i(vbp)) / 2 - const.yoff_re
    let const.ybranch_im = imag(i(vbn) - i(vbp)) / 2 - const.yoff_im
    setplot const
    let corner = fhigh * ybranch_im / ybranch_re
    if corner < ron_c
      let ron_c = corner
    end
    let bit = bit + 1
  end
  let level = level + 1
end

setplot const
let ron_c_mhz = ron_c / 1e6
echo "code  capacitance (fF)"
let code = 0
while code < 16
  let value = total[code] * 1e15
  echo "$&code  $&value"
  let code = code + 1
end
print c_nominal_pf step_min_pct step_max_pct span_lo span_hi code0_ratio step_ratio ron_c_mhz
.endc
.end
