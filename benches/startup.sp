yamgmc start-up and common-mode step
* ----------------------------------------------------------------------------
* startup.sp  settling after a supply ramp and an input CM pulse
* ----------------------------------------------------------------------------
.include ../cells/yamgmc.spice
.include code.sp

.param vcm=0.875 vc_start=0.8

* The ramp starts at vstart, which is the supply during the Vc search so that
* a transient operating point there sees a powered filter, and 0 V for the start-up.
.param vstart={vdd}

* Ramped supply
vsupply  vdd     0  dc {vdd}  pwl(0 {vstart} 1u {vdd})
vground  vss     0  0
vref     vcmsrc  0  {vcm}
rref     vcmsrc  vcm  1k
iiref    vdd     iref   10u
riref    vdd     iref   20meg
vvc      vcsrc   0  {vc_start}
rvc      vcsrc   vc  1k

* Capacitor code, following the supply
ecode3   c3src  0  vdd 0  {code3}
ecode2   c2src  0  vdd 0  {code2}
ecode1   c1src  0  vdd 0  {code1}
ecode0   c0src  0  vdd 0  {code0}
rcode3   c3src  code3  1k
rcode2   c2src  code2  1k
rcode1   c1src  code1  1k
rcode0   c0src  code0  1k

* Input common-mode pulse of +0.3 V from 20 to 22 us, 10 ns edges
vsp  sp  vcmsrc  dc 0  ac 0.5      pwl(0 0 20u 0 20.01u 0.3 22u 0.3 22.01u 0)
vsn  sn  vcmsrc  dc 0  ac 0.5 180  pwl(0 0 20u 0 20.01u 0.3 22u 0.3 22.01u 0)

* Main filter
xdut inp inn outp outn vc vcm iref code3 code2 code1 code0 vdd vss yamgmc
rsp      sp    inp  500
rsn      sn    inn  500
cloadp   outp  vss  0.5p
cloadn   outn  vss  0.5p

* Node common modes as the starting guess of every operating point, since the
* ladder's common mode has more than one DC solution
.nodeset v(xdut.n1p)={vcm} v(xdut.n1n)={vcm} v(xdut.n2p)={vcm} v(xdut.n2n)={vcm} v(outp)={vcm} v(outn)={vcm}


.save v(outp) v(outn) v(sp) v(sn) v(xdut.n1p) v(xdut.n1n) v(xdut.n2p) v(xdut.n2n) v(xdut.vcb)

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

* Start-up transient from a supply at 0 V
alterparam vstart = 0
reset
alter vvc dc = vc_v
tran 10n 45u 0 10n
write startup.raw v(outp) v(outn) v(xdut.n1p) v(xdut.n1n) v(xdut.n2p) v(xdut.n2n) v(xdut.vcb)
.endc
.end
