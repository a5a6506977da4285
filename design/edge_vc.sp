yamgmc edge against the control voltage
* ----------------------------------------------------------------------------
* edge_vc.sp  -3 dB edge of the filter swept over Vc
* ----------------------------------------------------------------------------
.include ../benches/testbench.inc

* Differential drive
vsp  sp  vcmsrc  dc 0  ac 0.5
vsn  sn  vcmsrc  dc 0  ac 0.5 180

.save v(xdut.n1p) v(xdut.n1n) v(xdut.n2p) v(xdut.n2n) v(outp) v(outn) v(vcm) v(sp) v(sn)

.control
set num_threads=1

* ---------------------------------------------------------------- sweep
* 0.4 to 1.2 V in 50 mV steps. Each point keeps the worst node common mode
* against vcm, so that a point read from the ladder's second DC solution can
* be told apart, and an edge of -1 where no -3 dB crossing was found.
setplot const
let points = 17
let vc_list = vector(points)
let edge_list = vector(points)
let cm_list = vector(points)
let cm_worst = 0
let edge_point = -1
let k = 0
while k < points
  setplot const
  let vc_try = 0.4 + 0.05 * k
  alter vvc dc = vc_try

  * Node common modes
  op
  let cm1 = abs((v(xdut.n1p) + v(xdut.n1n)) / 2 - v(vcm))
  let cm2 = abs((v(xdut.n2p) + v(xdut.n2n)) / 2 - v(vcm))
  let cm3 = abs((v(outp) + v(outn)) / 2 - v(vcm))
  let const.cm_worst = cm1
  if cm2 > const.cm_worst
    let const.cm_worst = cm2
  end
  if cm3 > const.cm_worst
    let const.cm_worst = cm3
  end

  * Edge, -1 when the measure fails, since a failed meas keeps its last value
  let const.edge_point = -1
  ac dec 40 100k 40meg
  let gain_point = db(v(outp) - v(outn)) - db(v(sp) - v(sn))
  let gain_point = gain_point - gain_point[0]
  meas ac edge_point when gain_point=-3 fall=1
  let const.edge_point = edge_point
  setplot const
  let edge_list[k] = edge_point
  let vc_list[k] = vc_try
  let cm_list[k] = 1e3 * cm_worst
  let k = k + 1
end

setplot new
let vc_v = const.vc_list
let edge_hz = const.edge_list
let node_cm_mv = const.cm_list
setscale vc_v
write edge_vc.raw vc_v edge_hz node_cm_mv

* Points with an edge and every node common mode within 40 mV of vcm
setplot const
let usable_points = 0
let k = 0
while k < points
  if edge_list[k] > 0
    if cm_list[k] < 40
      let usable_points = usable_points + 1
    end
  end
  let k = k + 1
end
print usable_points
.endc
.end
