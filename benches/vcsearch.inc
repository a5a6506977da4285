* ----------------------------------------------------------------------------
* vcsearch.inc  Vc search from the nominal Vc and node common-mode check
* ----------------------------------------------------------------------------
* The search starts at the nominal Vc of vvc, steps outward by 50 mV until the
* -3 dB edge brackets 5 MHz, then bisects five times. A step whose node common
* modes are off vcm is halved, down to 12.5 mV, before the search fails. It
* fails at 0.4 or 1.2 V without a bracket, and when the edge turns over before
* the bracket, which means that gm(Vc) has passed its peak. Every point it
* uses has its node common modes checked against vcm first, so that no figure
* is read from a second DC solution of the ladder. It leaves vvc and const.vc_v
* at the result, and const.settled at 1 when the operating points come from a
* transient.
* signoff reads an included file without $ text, so messages here print their
* values on the next line.

.save v(xdut.n1p) v(xdut.n1n) v(xdut.n2p) v(xdut.n2n) v(outp) v(outn) v(vcm) v(vcsrc) v(sp) v(sn)

.control
set num_threads=1

* Search settings
setplot const
let edge_goal = 5e6
let vc_floor = 0.4
let vc_ceiling = 1.2
let vc_step = 0.05
let min_step = 0.0125
let bisections = 5
let cm_limit = 0.04
let vc_try = 0
let cm_worst = 0
let edge_try = -1
let node1_cm_mv = 0
let node2_cm_mv = 0
let node3_cm_mv = 0
let settled = 0

* Nominal start
op
let const.vc_try = v(vcsrc)
setplot const
let phase = 0
let direction = 0
let vc_prev = vc_try
let edge_prev = 0
let vc_lo = vc_try
let vc_hi = vc_try
let halvings = 0
let count = 0

while count < 24
  setplot const
  alter vvc dc = vc_try

  * Node common modes at this Vc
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
  setplot const

  * Gmin and source stepping from the guesses can land on a state with a node
  * common mode off vcm at the supply and temperature crossings, which decays in
  * a transient. Such a point is solved again by the transient alone, and so is
  * every later operating point of the run, the final analyses included.
  if cm_worst > cm_limit
    if settled = 0
      let settled = 1
      optran 0 0 0 100n 10u 0
      continue
    end
  end
  if cm_worst > cm_limit
    * While stepping out, halve the step from the last good point twice
    * before failing, since the end of the range where the common modes hold
    * can lie inside a 50 mV step.
    if phase = 1
      if vc_step > min_step + 1e-6
        let vc_step = vc_step / 2
        let vc_try = vc_prev + direction * vc_step
        let count = count + 1
        continue
      end
    end
    echo "error: a node common mode is off vcm by more than the CMFB error at this vc (V, V)"
    print vc_try cm_worst
    quit 1
  end

  * Edge at this Vc
  let edge_try = -1
  ac dec 40 100k 40meg
  let gain_try = db(v(outp) - v(outn)) - db(v(sp) - v(sn))
  let gain_try = gain_try - gain_try[0]
  meas ac edge_try when gain_try=-3 fall=1
  let const.edge_try = edge_try
  setplot const
  if edge_try < 0
    echo "error: no -3 dB edge from 100 kHz to 40 MHz at this vc (V)"
    print vc_try
    quit 1
  end

  * First point sets the direction, then steps, then halvings
  if phase = 0
    let direction = -1
    if edge_try > edge_goal
      let direction = 1
    end
    let phase = 1
  else
    if phase = 1
      if direction > 0
        if edge_try > edge_prev
          echo "error: the edge rose with vc before it reached 5 MHz (vc in V, edge in Hz)"
          print vc_try edge_try
          quit 1
        end
        if edge_try <= edge_goal
          let vc_lo = vc_prev
          let vc_hi = vc_try
          let phase = 2
        end
      else
        if edge_try < edge_prev
          echo "error: the edge fell with vc before it reached 5 MHz, past the gm peak (vc in V, edge in Hz)"
          print vc_try edge_try
          quit 1
        end
        if edge_try >= edge_goal
          let vc_lo = vc_try
          let vc_hi = vc_prev
          let phase = 2
        end
      end
    else
      if edge_try > edge_goal
        let vc_lo = vc_try
      else
        let vc_hi = vc_try
      end
      let halvings = halvings + 1
    end
  end
  if halvings >= bisections
    break
  end

  * Next point
  if phase = 1
    if direction > 0
      if vc_try > vc_ceiling - 1e-6
        echo "error: the edge stays above 5 MHz up to vc = 1.2 V (edge in Hz)"
        print edge_try
        quit 1
      end
    else
      if vc_try < vc_floor + 1e-6
        echo "error: the edge stays below 5 MHz down to vc = 0.4 V (edge in Hz)"
        print edge_try
        quit 1
      end
    end
    let vc_prev = vc_try
    let edge_prev = edge_try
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
if halvings < bisections
  echo "error: the Vc search ran out of points"
  quit 1
end
let vc_v = (vc_lo + vc_hi) / 2
alter vvc dc = vc_v
print vc_v

* Node common modes at the tuned Vc
op
let cm1 = (v(xdut.n1p) + v(xdut.n1n)) / 2 - v(vcm)
let cm2 = (v(xdut.n2p) + v(xdut.n2n)) / 2 - v(vcm)
let cm3 = (v(outp) + v(outn)) / 2 - v(vcm)
let const.node1_cm_mv = cm1 * 1000
let const.node2_cm_mv = cm2 * 1000
let const.node3_cm_mv = cm3 * 1000
setplot const
print node1_cm_mv node2_cm_mv node3_cm_mv
if abs(node1_cm_mv) > cm_limit * 1000
  echo "error: node 1 common mode is off vcm at the tuned vc"
  quit 1
end
if abs(node2_cm_mv) > cm_limit * 1000
  echo "error: node 2 common mode is off vcm at the tuned vc"
  quit 1
end
if abs(node3_cm_mv) > cm_limit * 1000
  echo "error: node 3 common mode is off vcm at the tuned vc"
  quit 1
end
.endc
