* ----------------------------------------------------------------------------
* testbench.inc  supplies, references, code and load of the filter
* ----------------------------------------------------------------------------
.include ../cells/yamgmc.spice
.include code.sp

.param vcm=0.875 vc_start=0.73 iref_scale=1

* Supplies and references
vsupply  vdd     0  {vdd}
vground  vss     0  0
vref     vcmsrc  0  {vcm}
rref     vcmsrc  vcm  1k
vincm    incm    vcmsrc  dc 0
iiref    vdd     iref  {10u*iref_scale}
riref    vdd     iref  20meg
vvc      vcsrc   0  {vc_start}
rvc      vcsrc   vc  1k

* Capacitor code, static CMOS levels
vcode3   c3src  0  {code3*vdd}
vcode2   c2src  0  {code2*vdd}
vcode1   c1src  0  {code1*vdd}
vcode0   c0src  0  {code0*vdd}
rcode3   c3src  code3  1k
rcode2   c2src  code2  1k
rcode1   c1src  code1  1k
rcode0   c0src  code0  1k

* Filter under test
xdut inp inn outp outn vc vcm iref code3 code2 code1 code0 vdd vss yamgmc

* Source impedance and next-stage load
rsp      sp    inp  500  noisy=0
rsn      sn    inn  500  noisy=0
cloadp   outp  vss  0.5p
cloadn   outn  vss  0.5p

* Corner solutions as the starting guess of every operating point, since the
* ladder's common mode has more than one DC solution and gmin stepping from a
* poor guess can land on the other one
.include nodeset.inc
