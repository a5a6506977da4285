yamgmc capacitor bank steps and switch corners
* ----------------------------------------------------------------------------
* capbank.sp  per-side capacitance of the three banks per code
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

* Banks of nodes 1, 2 and 3, as drawn in the top
v1p   b1p  0  dc {vcm}  ac 0.5
v1n   b1n  0  dc {vcm}  ac 0.5 180
xbank1  b1p  b1n  code3 code2 code1 code0 vdd vss  capbank pn_w={c1_pn_w} gnd_w={c1_gnd_w} tg_w={c1_tg_w} sw_w={c1_sw_w}
v2p   b2p  0  dc {vcm}  ac 0.5
v2n   b2n  0  dc {vcm}  ac 0.5 180
xbank2  b2p  b2n  code3 code2 code1 code0 vdd vss  capbank pn_w={cl_pn_w} gnd_w={cl_gnd_w} tg_w={cl_tg_w} sw_w={cl_sw_w}
v3p   b3p  0  dc {vcm}  ac 0.5
v3n   b3n  0  dc {vcm}  ac 0.5 180
xbank3  b3p  b3n  code3 code2 code1 code0 vdd vss  capbank pn_w={c3_pn_w} gnd_w={c3_gnd_w} tg_w={c3_tg_w} sw_w={c3_sw_w}

* Drawn unit squares of each bank, p to n, for the LSB ratios
vrp   rp  0  dc {vcm}  ac 0.5
vrn   rn  0  dc {vcm}  ac 0.5 180
xr1a  rp  rn  sky130_fd_pr__cap_mim_m3_1 w={c1_pn_w} l={c1_pn_w}
vsp1  s1  0  dc {vcm}  ac 0.5
xr1b  s1  rn  sky130_fd_pr__cap_mim_m3_1 w={c1_gnd_w} l={c1_gnd_w}
vsp2  s2  0  dc {vcm}  ac 0.5
xr2a  s2  rn  sky130_fd_pr__cap_mim_m3_1 w={cl_pn_w} l={cl_pn_w}
vsp3  s3  0  dc {vcm}  ac 0.5
xr2b  s3  rn  sky130_fd_pr__cap_mim_m3_1 w={cl_gnd_w} l={cl_gnd_w}
vsp4  s4  0  dc {vcm}  ac 0.5
xr3a  s4  rn  sky130_fd_pr__cap_mim_m3_1 w={c3_pn_w} l={c3_pn_w}
vsp5  s5  0  dc {vcm}  ac 0.5
xr3b  s5  rn  sky130_fd_pr__cap_mim_m3_1 w={c3_gnd_w} l={c3_gnd_w}

* Node totals at the middle code, read from the operating point
vt1   t1  0  {c1_total*1e12}
vt2   t2  0  {cl_total*1e12}
vt3   t3  0  {c3_total*1e12}
rt1   t1  0  1meg
rt2   t2  0  1meg
rt3   t3  0  1meg

.control
set num_threads=1
setplot const
let fmeas = 1e6
let fhigh = 50e6
let w = 2 * pi * fmeas

* ============================================================================
* Node totals and drawn LSB per side
* ============================================================================
op
let total1 = v(t1) * 1e-12
let total2 = v(t2) * 1e-12
let total3 = v(t3) * 1e-12
ac lin 1 1meg 1meg
let sq1a = imag(-i(vrp)) / (2 * pi * 1e6)
let sq1b = imag(-i(vsp1)) / (2 * pi * 1e6)
let sq2a = imag(-i(vsp2)) / (2 * pi * 1e6)
let sq2b = imag(-i(vsp3)) / (2 * pi * 1e6)
let sq3a = imag(-i(vsp4)) / (2 * pi * 1e6)
let sq3b = imag(-i(vsp5)) / (2 * pi * 1e6)
setplot const
let lsb1 = 4 * ac1.sq1a + ac1.sq1b
let lsb2 = 4 * ac1.sq2a + ac1.sq2b
let lsb3 = 4 * ac1.sq3a + ac1.sq3b
let total1 = op1.total1
let total2 = op1.total2
let total3 = op1.total3

* ============================================================================
* Per-side capacitance per code at vcm
* ============================================================================
* The differential drive sees the vss pairs once and the p-n branches twice.
let cap1 = vector(16)
let cap2 = vector(16)
let cap3 = vector(16)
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
  let const.cap1[const.code] = imag(i(v1n) - i(v1p)) / (2 * pi * 1e6)
  let const.cap2[const.code] = imag(i(v2n) - i(v2p)) / (2 * pi * 1e6)
  let const.cap3[const.code] = imag(i(v3n) - i(v3p)) / (2 * pi * 1e6)
  setplot const
  let code = code + 1
end

setplot const
let step1 = vector(15)
let step2 = vector(15)
let step3 = vector(15)
let k = 0
while k < 15
  let step1[k] = 100 * (cap1[k + 1] - cap1[k]) / total1
  let step2[k] = 100 * (cap2[k + 1] - cap2[k]) / total2
  let step3[k] = 100 * (cap3[k + 1] - cap3[k]) / total3
  let k = k + 1
end
let step1_pct = 100 * (cap1[15] - cap1[0]) / 15 / total1
let step2_pct = 100 * (cap2[15] - cap2[0]) / 15 / total2
let step3_pct = 100 * (cap3[15] - cap3[0]) / 15 / total3
let step_min_pct = min(vecmin(step1), min(vecmin(step2), vecmin(step3)))
let step_max_pct = max(vecmax(step1), max(vecmax(step2), vecmax(step3)))
let step_spread_pct = 100 * (step_max_pct - step_min_pct) / ((step_max_pct + step_min_pct) / 2)
let zero1_ratio = cap1[0] / lsb1
let zero2_ratio = cap2[0] / lsb2
let zero3_ratio = cap3[0] / lsb3
let step1_ratio = (cap1[15] - cap1[0]) / 15 / lsb1
let step2_ratio = (cap2[15] - cap2[0]) / 15 / lsb2
let step3_ratio = (cap3[15] - cap3[0]) / 15 / lsb3

* ============================================================================
* Switch corner of each bit at vcm - 0.1, vcm and vcm + 0.1 V
* ============================================================================
* The branch of bit k is the admittance added by switching it on, and for a
* series R and C the ratio of its real to imaginary part is w*R*C. A common
* drive sees only the vss pairs, so the p-n transmission gates are read from
* the differential admittance less the common one.
let ron_c = 1e12
let d1r = 0
let d1i = 0
let d2r = 0
let d2i = 0
let d3r = 0
let d3i = 0
let c1r = 0
let c1i = 0
let c2r = 0
let c2i = 0
let c3r = 0
let c3i = 0
let ron_gnd = 1e12
let level = 0
while level < 3
  let bit = -1
  while bit < 4
    setplot const
    let dc_level = 0.775 + 0.1 * level
    alter v1p dc = dc_level
    alter v1n dc = dc_level
    alter v2p dc = dc_level
    alter v2n dc = dc_level
    alter v3p dc = dc_level
    alter v3n dc = dc_level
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
    alter v1n acphase = 180
    alter v2n acphase = 180
    alter v3n acphase = 180
    ac lin 1 50meg 50meg
    let const.d1r = real(i(v1n) - i(v1p))
    let const.d1i = imag(i(v1n) - i(v1p))
    let const.d2r = real(i(v2n) - i(v2p))
    let const.d2i = imag(i(v2n) - i(v2p))
    let const.d3r = real(i(v3n) - i(v3p))
    let const.d3i = imag(i(v3n) - i(v3p))
    destroy
    alter v1n acphase = 0
    alter v2n acphase = 0
    alter v3n acphase = 0
    ac lin 1 50meg 50meg
    let const.c1r = real(-i(v1n) - i(v1p))
    let const.c1i = imag(-i(v1n) - i(v1p))
    let const.c2r = real(-i(v2n) - i(v2p))
    let const.c2i = imag(-i(v2n) - i(v2p))
    let const.c3r = real(-i(v3n) - i(v3p))
    let const.c3i = imag(-i(v3n) - i(v3p))
    destroy
    setplot const
    let p1r = d1r - c1r
    let p1i = d1i - c1i
    let p2r = d2r - c2r
    let p2i = d2i - c2i
    let p3r = d3r - c3r
    let p3i = d3i - c3i
    if bit < 0
      let o1r = p1r
      let o1i = p1i
      let o2r = p2r
      let o2i = p2i
      let o3r = p3r
      let o3i = p3i
      let g1r = c1r
      let g1i = c1i
      let g2r = c2r
      let g2i = c2i
      let g3r = c3r
      let g3i = c3i
    else
      let corner = fhigh * abs((p1i - o1i) / (p1r - o1r))
      let ron_c = min(ron_c, corner)
      let corner = fhigh * abs((p2i - o2i) / (p2r - o2r))
      let ron_c = min(ron_c, corner)
      let corner = fhigh * abs((p3i - o3i) / (p3r - o3r))
      let ron_c = min(ron_c, corner)
      let corner = fhigh * abs((c1i - g1i) / (c1r - g1r))
      let ron_gnd = corner
      let corner = fhigh * abs((c2i - g2i) / (c2r - g2r))
      let ron_gnd = min(ron_gnd, corner)
      let corner = fhigh * abs((c3i - g3i) / (c3r - g3r))
      let ron_gnd = min(ron_gnd, corner)
      let ron_c = min(ron_c, ron_gnd)
    end
    let bit = bit + 1
  end
  let level = level + 1
end

setplot const
let ron_c_mhz = ron_c / 1e6
echo "code  node 1 (fF)  node 2 (fF)  node 3 (fF), bank per side"
let code = 0
while code < 16
  let value1 = cap1[code] * 1e15
  let value2 = cap2[code] * 1e15
  let value3 = cap3[code] * 1e15
  echo "$&code  $&value1  $&value2  $&value3"
  let code = code + 1
end
print step1_pct step2_pct step3_pct step_min_pct step_max_pct step_spread_pct
print zero1_ratio zero2_ratio zero3_ratio step1_ratio step2_ratio step3_ratio ron_c_mhz
.endc
.end
