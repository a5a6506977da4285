yamgmc input-referred offset
* ----------------------------------------------------------------------------
* offset.sp  DC offset of one mismatch sample at the tuned Vc
* ----------------------------------------------------------------------------
.include testbench.inc

* Inputs held at vcm, a small signal only for the Vc search
vsp  sp  vcmsrc  dc 0  ac 0.5
vsn  sn  vcmsrc  dc 0  ac 0.5 180

.save v(outp) v(outn) v(sp) v(sn)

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

* DC gain, into a const vector made first so that the plot change keeps it
setplot const
let dc_gain = 1
ac lin 1 1k 1k
let dc_gain = mag(v(outp) - v(outn)) / mag(v(sp) - v(sn))
let const.dc_gain = dc_gain
setplot const

* Offset from a transient
tran 10n 10u
let out_diff = v(outp) - v(outn)
meas tran out_offset avg out_diff from=8u to=10u
let offset_mv = out_offset / const.dc_gain * 1000
print offset_mv
.endc
.end
