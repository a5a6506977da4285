yamgmc start-up, common-mode step and latched start
* ----------------------------------------------------------------------------
* startup.sp  settling after supply ramp, CM pulse and latched start
* ----------------------------------------------------------------------------
.include ../cells/yamgmc.spice
.include code.sp

.param vcm=0.875 vc_start=0.8

* Ramped supply for the main filter, steady supply for the latched one
vsupply  vdd     0  dc {vdd}  pwl(0 0 1u {vdd})
vsteady  vddl    0  {vdd}
vground  vss     0  0
vref     vcmsrc  0  {vcm}
rref     vcmsrc  vcm  1k
iiref    vdd     iref   10u
riref    vdd     iref   20meg
iirefl   vddl    irefl  10u
rirefl   vddl    irefl  20meg
vvc      vcsrc   0  {vc_start}
rvc      vcsrc   vc  1k

* Capacitor code, following each supply
ecode3   c3src  0  vdd 0  {code3}
ecode2   c2src  0  vdd 0  {code2}
ecode1   c1src  0  vdd 0  {code1}
ecode0   c0src  0  vdd 0  {code0}
rcode3   c3src  code3  1k
rcode2   c2src  code2  1k
rcode1   c1src  code1  1k
rcode0   c0src  code0  1k
ecodel3  l3src  0  vddl 0  {code3}
ecodel2  l2src  0  vddl 0  {code2}
ecodel1  l1src  0  vddl 0  {code1}
ecodel0  l0src  0  vddl 0  {code0}
rcodel3  l3src  codel3  1k
rcodel2  l2src  codel2  1k
rcodel1  l1src  codel1  1k
rcodel0  l0src  codel0  1k

* Input common-mode pulse of +0.3 V from 20 to 22 us, 10 ns edges
vsp  sp  vcmsrc  dc 0  ac 0.5      pwl(0 0 20u 0 20.01u 0.3 22u 0.3 22.01u 0)
vsn  sn  vcmsrc  dc 0  ac 0.5 180  pwl(0 0 20u 0 20.01u 0.3 22u 0.3 22.01u 0)

* Main filter
xdut inp inn outp outn vc vcm iref code3 code2 code1 code0 vdd vss yamgmc
rsp      sp    inp  500
rsn      sn    inn  500
cloadp   outp  vss  0.5p
cloadn   outn  vss  0.5p

* Filter started with node 2 at the supply and nodes 1 and 3 low
xlatch inpl innl outpl outnl vc vcm irefl codel3 codel2 codel1 codel0 vddl vss yamgmc
rspl     sp     inpl  500
rsnl     sn     innl  500
cloadpl  outpl  vss  0.5p
cloadnl  outnl  vss  0.5p
.ic v(xlatch.n2p)={vdd} v(xlatch.n2n)={vdd} v(xlatch.n1p)=0.45 v(xlatch.n1n)=0.45 v(outpl)=0.45 v(outnl)=0.45

.save v(outp) v(outn) v(sp) v(sn) v(xdut.n1p) v(xdut.n1n) v(xdut.n2p) v(xdut.n2n) v(xdut.vcb)
+ v(outpl) v(outnl) v(xlatch.n1p) v(xlatch.n1n) v(xlatch.n2p) v(xlatch.n2n)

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

* Start-up transient
tran 10n 45u 0 10n
write startup.raw v(outp) v(outn) v(xdut.n1p) v(xdut.n1n) v(xdut.n2p) v(xdut.n2n) v(xdut.vcb) v(outpl) v(outnl) v(xlatch.n1p) v(xlatch.n1n) v(xlatch.n2p) v(xlatch.n2n)
.endc
.end
