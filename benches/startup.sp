yamgmc start-up and common-mode step
* ----------------------------------------------------------------------------
* startup.sp  settling after a supply ramp and an input CM pulse
* ----------------------------------------------------------------------------
.include ../cells/yamgmc.spice
.include code.sp

.param vcm=0.875 vc_start=0.73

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

* Input common-mode shifts of +0.3 V from 15 to 23 us and -0.3 V from 38 to
* 46 us, held long enough to show a sustained oscillation, 10 ns edges
vsp  sp  vcmsrc  dc 0  ac 0.5      pwl(0 0 15u 0 15.01u 0.3 23u 0.3 23.01u 0 38u 0 38.01u -0.3 46u -0.3 46.01u 0)
vsn  sn  vcmsrc  dc 0  ac 0.5 180  pwl(0 0 15u 0 15.01u 0.3 23u 0.3 23.01u 0 38u 0 38.01u -0.3 46u -0.3 46.01u 0)

* Main filter
xdut inp inn outp outn vc vcm iref code3 code2 code1 code0 vdd vss yamgmc
rsp      sp    inp  500
rsn      sn    inn  500
cloadp   outp  vss  0.5p
cloadn   outn  vss  0.5p

* Corner solutions as the starting guess of every operating point of the Vc
* search, since the ladder's common mode has more than one DC solution
.include nodeset.inc


.save v(outp) v(outn) v(sp) v(sn) v(xdut.n1p) v(xdut.n1n) v(xdut.n2p) v(xdut.n2n) v(xdut.vcb)

.include vcsearch.inc

.control
set num_threads=1

* Start-up transient from a supply at 0 V
alterparam vstart = 0
reset
alter vvc dc = vc_v
tran 10n 61u 0 10n
write startup.raw v(outp) v(outn) v(xdut.n1p) v(xdut.n1n) v(xdut.n2p) v(xdut.n2n) v(xdut.vcb)
.endc
.end
