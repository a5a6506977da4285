yamgmc edge per capacitor code at a fixed Vc
* ----------------------------------------------------------------------------
* codesweep.sp  edge and ripple of every code at one Vc
* ----------------------------------------------------------------------------
.include testbench.inc

* Vc of the chosen code tuned at tt, written with the code into benches/code.sp
.param vc_fixed = {vc_code}
.csparam vc_fixed = {vc_fixed}
.option keepopinfo

* Differential drive
vsp  sp  vcmsrc  dc 0  ac 0.5
vsn  sn  vcmsrc  dc 0  ac 0.5 180

.save v(outp) v(outn) v(sp) v(sn) v(vcm) v(xdut.n1p) v(xdut.n1n) v(xdut.n2p) v(xdut.n2n)

.control
set num_threads=1
setplot const
let edges = vector(16)
let ripples = vector(16)
let edge_try = 0
let ripple_try = 0
let monotonic = 1
let scale_error_pct = 0
let ripple_worst_db = 0
let cm_limit = 0.04
let cm_try = 0
let node_cm_worst_mv = 0

* Edge of every code, the bank largest at code 15. The code goes in as
* parameters with a reset, so that the bank switch nodes of nodeset.inc follow
* it and every operating point starts from its own guess.
let code = 0
while code < 16
  setplot const
  let bit3 = floor(code / 8)
  let bit2 = floor((code - 8 * bit3) / 4)
  let bit1 = floor((code - 8 * bit3 - 4 * bit2) / 2)
  let bit0 = code - 8 * bit3 - 4 * bit2 - 2 * bit1
  alterparam code3 = $&bit3
  alterparam code2 = $&bit2
  alterparam code1 = $&bit1
  alterparam code0 = $&bit0
  reset
  alter vvc dc = vc_fixed

  ac dec 100 100k 40meg

  * Node common modes of the operating point that the AC run linearised, kept
  * by keepopinfo in the plot before it, within the CMFB error as in the Vc search
  set acplot = "$curplot"
  setplot previous
  if length(v(outp)) <> 1
    echo "error: the plot before the AC run is not its operating point"
    quit 1
  end
  let cm1 = abs((v(xdut.n1p) + v(xdut.n1n)) / 2 - v(vcm))
  let cm2 = abs((v(xdut.n2p) + v(xdut.n2n)) / 2 - v(vcm))
  let cm3 = abs((v(outp) + v(outn)) / 2 - v(vcm))
  let const.cm_try = cm1
  if cm2 > const.cm_try
    let const.cm_try = cm2
  end
  if cm3 > const.cm_try
    let const.cm_try = cm3
  end
  setplot const
  if cm_try * 1000 > node_cm_worst_mv
    let node_cm_worst_mv = cm_try * 1000
  end
  if cm_try > cm_limit
    echo "error: a node common mode is off vcm by more than the CMFB error at this code (V)"
    print code cm_try
    quit 1
  end

  setplot $acplot
  let gain = db(v(outp) - v(outn)) - db(v(sp) - v(sn))
  let gain = gain - gain[0]
  let edge_found = -1
  meas ac edge_found when gain=-3 fall=1
  if edge_found < 0
    echo "error: no -3 dB edge from 100 kHz to 40 MHz at this code"
    print const.code
    quit 1
  end
  meas ac top find gain at=1e5
  let ripple_edge = edge_found / 1.2349
  meas ac band_max max gain from=1e5 to=ripple_edge
  meas ac band_min min gain from=1e5 to=ripple_edge
  let const.edge_try = edge_found
  let const.ripple_try = band_max - band_min
  setplot const
  let edges[code] = edge_try
  let ripples[code] = ripple_try
  let code = code + 1
end

* Monotonic edge, and the edge against the 1/(0.85 + 0.02 code) scaling of the node capacitance
setplot const
let scaled = vector(16)
let code = 0
while code < 16
  let scaled[code] = edges[code] * (0.85 + 0.02 * code)
  if code > 0
    if edges[code] >= edges[code - 1]
      let monotonic = 0
    end
  end
  let code = code + 1
end
let scale_mean = mean(scaled)
let scale_error_pct = 100 * max(vecmax(scaled) - scale_mean, scale_mean - vecmin(scaled)) / scale_mean
let ripple_worst_db = vecmax(ripples)
echo "code  edge (MHz)  ripple (dB)"
let code = 0
while code < 16
  let value = edges[code] / 1e6
  let band = ripples[code]
  echo "$&code  $&value  $&band"
  let code = code + 1
end
let edge0_mhz = edges[0] / 1e6
let edge7_mhz = edges[7] / 1e6
let edge8_mhz = edges[8] / 1e6
let edge15_mhz = edges[15] / 1e6
print vc_fixed edge0_mhz edge7_mhz edge8_mhz edge15_mhz monotonic scale_error_pct ripple_worst_db node_cm_worst_mv
.endc
.end
