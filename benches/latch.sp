yamgmc recovery from a latched common mode
* ----------------------------------------------------------------------------
* latch.sp  recovery with node 2 started at vdd, nodes 1 and 3 low
* ----------------------------------------------------------------------------
.include testbench.inc

* Inputs at vcm, a small signal only for the Vc search
vsp  sp  vcmsrc  dc 0  ac 0.5
vsn  sn  vcmsrc  dc 0  ac 0.5 180

* The transient starts from the state that an input CM pulse can leave, with
* node 2 at the supply and nodes 1 and 3 low.
.ic v(xdut.n2p)={vdd} v(xdut.n2n)={vdd} v(xdut.n1p)=0.45 v(xdut.n1n)=0.45 v(outp)=0.45 v(outn)=0.45

.save v(outp) v(outn) v(sp) v(sn) v(xdut.n1p) v(xdut.n1n) v(xdut.n2p) v(xdut.n2n)

.control
set num_threads=1

* Vc search
setplot const
let vc_lo = 0.4
let vc_hi = 1.2
let edge_goal = 5e6
let search = 0
while search < 14
  setplot const
  let vc_try = (vc_lo + vc_hi) / 2
  if search = 0
    let vc_try = vc_lo
  end
  if search = 1
    let vc_try = vc_hi
  end
  alter vvc dc = vc_try
  let edge_try = -1
  ac dec 40 100k 40meg
  let gain_try = db(v(outp) - v(outn)) - db(v(sp) - v(sn))
  let gain_try = gain_try - gain_try[0]
  meas ac edge_try when gain_try=-3 fall=1
  let const.edge_try = edge_try
  setplot const
  if edge_try < 0
    echo "error: no -3 dB edge from 100 kHz to 40 MHz at vc = $&vc_try V"
    quit 1
  end
  if search = 0
    if edge_try < edge_goal
      echo "error: the edge is $&edge_try Hz at vc = 0.4 V, so Vc cannot reach 5 MHz"
      quit 1
    end
  end
  if search = 1
    if edge_try > edge_goal
      echo "error: the edge is $&edge_try Hz at vc = 1.2 V, so Vc cannot reach 5 MHz"
      quit 1
    end
  end
  if search > 1
    if edge_try > edge_goal
      let vc_lo = vc_try
    else
      let vc_hi = vc_try
    end
  end
  let search = search + 1
end
let vc_v = (vc_lo + vc_hi) / 2
alter vvc dc = vc_v
print vc_v

* Operating point check
op
let out_cm_v = (v(outp) + v(outn)) / 2
print out_cm_v
if abs(out_cm_v - 0.875) > 0.1
  echo "error: the output common mode sits at $&out_cm_v V, far from vcm"
  quit 1
end

* Start from the latched state
tran 10n 20u 0 10n
write latch.raw v(outp) v(outn) v(xdut.n1p) v(xdut.n1n) v(xdut.n2p) v(xdut.n2n)
.endc
.end
