yamgmc common-mode loop gain of nodes 1, 2 and 3
* ----------------------------------------------------------------------------
* cmloop.sp  CMFB return ratio, every loop of a node opened
* ----------------------------------------------------------------------------
* Written by design/cmloop_deck.py from cells/gm_core.spice, cells/yamgmc.spice,
* benches/testbench.inc and benches/nodeset.inc; edit the generator, not this file. The units are
* the schematic of gm_core, since a drawn core has no trim line to open.
.include ../cells/yamgmc.spice
.include ../cells/tcell.spice
.include ../cells/cmfb.spice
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
xdut inp inn outp outn vc vcm iref code3 code2 code1 code0 vdd vss yamgmc_open

* Source impedance and next-stage load
rsp      sp    inp  500  noisy=0
rsn      sn    inn  500  noisy=0
cloadp   outp  vss  0.5p
cloadn   outn  vss  0.5p

* Corner solutions as the starting guess of every operating point, since the
* ladder's common mode has more than one DC solution and gmin stepping from a
* poor guess can land on the other one
.nodeset v(outn)={0.86590 + (vdd - 1.8) * (vdd < 1.8 ? 0.0018 : -0.0063)}
.nodeset v(outp)={0.86590 + (vdd - 1.8) * (vdd < 1.8 ? 0.0018 : -0.0063)}
.nodeset v(xdut.bc)={0.35108 + (vdd - 1.8) * (vdd < 1.8 ? 1.3032 : 1.6029)}
.nodeset v(xdut.bl)={0.52407 + (vdd - 1.8) * (vdd < 1.8 ? 1.0603 : 1.2603)}
.nodeset v(xdut.bn)={0.67496 + (vdd - 1.8) * (vdd < 1.8 ? -0.1393 : -0.1671)}
.nodeset v(xdut.bp)={0.51292 + (vdd - 1.8) * (vdd < 1.8 ? 0.9985 : 1.1773)}
.nodeset v(xdut.ivc)={0.67528 + (vdd - 1.8) * (vdd < 1.8 ? -0.1419 : -0.1799)}
.nodeset v(xdut.n1n)={0.86356 + (vdd - 1.8) * (vdd < 1.8 ? 0.0030 : -0.0095)}
.nodeset v(xdut.n1p)={0.86356 + (vdd - 1.8) * (vdd < 1.8 ? 0.0030 : -0.0095)}
.nodeset v(xdut.n2ln)={0.86692 + (vdd - 1.8) * (vdd < 1.8 ? 0.0008 : -0.0034)}
.nodeset v(xdut.n2lp)={0.86692 + (vdd - 1.8) * (vdd < 1.8 ? 0.0008 : -0.0034)}
.nodeset v(xdut.n2n)={0.86692 + (vdd - 1.8) * (vdd < 1.8 ? 0.0008 : -0.0034)}
.nodeset v(xdut.n2p)={0.86692 + (vdd - 1.8) * (vdd < 1.8 ? 0.0008 : -0.0034)}
.nodeset v(xdut.vcb)={0.73003 + (vdd - 1.8) * (vdd < 1.8 ? 0.0000 : 0.0001)}
.nodeset v(xdut.vcbi)={0.72993 + (vdd - 1.8) * (vdd < 1.8 ? 0.0008 : 0.0009)}
.nodeset v(xdut.x12.cm)={0.86692 + (vdd - 1.8) * (vdd < 1.8 ? 0.0008 : -0.0034)}
.nodeset v(xdut.x12.kd1)={0.59864 + (vdd - 1.8) * (vdd < 1.8 ? 1.0089 : 1.1999)}
.nodeset v(xdut.x12.kd2)={0.58817 + (vdd - 1.8) * (vdd < 1.8 ? 1.0081 : 1.1938)}
.nodeset v(xdut.x12.kt)={0.22260 + (vdd - 1.8) * (vdd < 1.8 ? 0.2169 : 0.2374)}
.nodeset v(xdut.x12.ld1)={0.69038 + (vdd - 1.8) * (vdd < 1.8 ? -0.1339 : -0.1680)}
.nodeset v(xdut.x12.ld2)={0.68228 + (vdd - 1.8) * (vdd < 1.8 ? -0.1313 : -0.1709)}
.nodeset v(xdut.x12.lt)={1.28632 + (vdd - 1.8) * (vdd < 1.8 ? -0.8792 : -1.0555)}
.nodeset v(xdut.x12.qa)={0.05594 + (vdd - 1.8) * (vdd < 1.8 ? -0.0029 : 0.0132)}
.nodeset v(xdut.x12.qd)={1.69010 + (vdd - 1.8) * (vdd < 1.8 ? 0.9735 : 0.9699)}
.nodeset v(xdut.x12.trim)={0.57760 + (vdd - 1.8) * (vdd < 1.8 ? 1.1451 : 1.4028)}
.nodeset v(xdut.x12.gates)={0.57760 + (vdd - 1.8) * (vdd < 1.8 ? 1.1451 : 1.4028)}
.nodeset v(xdut.x12.xcmfb.sb)={1.29781 + (vdd - 1.8) * (vdd < 1.8 ? 1.9046 : 2.0797)}
.nodeset v(xdut.x12.xcmfb.sd)={1.34967 + (vdd - 1.8) * (vdd < 1.8 ? 1.9309 : 2.0940)}
.nodeset v(xdut.x12.xcmfb.tail)={0.34992 + (vdd - 1.8) * (vdd < 1.8 ? 0.2290 : 0.2994)}
.nodeset v(xdut.x12.xcmfb.tc)={1.52757 + (vdd - 1.8) * (vdd < 1.8 ? 1.1303 : 1.1944)}
.nodeset v(xdut.x12.xcmfb.tg)={0.68650 + (vdd - 1.8) * (vdd < 1.8 ? -0.1785 : -0.2331)}
.nodeset v(xdut.x12.xtcell.ca)={1.54025 + (vdd - 1.8) * (vdd < 1.8 ? 1.1382 : 1.1894)}
.nodeset v(xdut.x12.xtcell.cb)={1.54025 + (vdd - 1.8) * (vdd < 1.8 ? 1.1382 : 1.1894)}
.nodeset v(xdut.x12.xtcell.ga)={0.86356 + (vdd - 1.8) * (vdd < 1.8 ? 0.0030 : -0.0095)}
.nodeset v(xdut.x12.xtcell.gb)={0.86356 + (vdd - 1.8) * (vdd < 1.8 ? 0.0030 : -0.0095)}
.nodeset v(xdut.x12.xtcell.xa)={0.23384 + (vdd - 1.8) * (vdd < 1.8 ? 0.1974 : 0.2398)}
.nodeset v(xdut.x12.xtcell.xb)={0.23384 + (vdd - 1.8) * (vdd < 1.8 ? 0.1974 : 0.2398)}
.nodeset v(xdut.x12.xtcell.ya)={0.73804 + (vdd - 1.8) * (vdd < 1.8 ? 0.0136 : -0.0050)}
.nodeset v(xdut.x12.xtcell.yb)={0.73804 + (vdd - 1.8) * (vdd < 1.8 ? 0.0136 : -0.0050)}
.nodeset v(xdut.x12.xtcell.za)={1.15700 + (vdd - 1.8) * (vdd < 1.8 ? -0.8497 : -1.0251)}
.nodeset v(xdut.x12.xtcell.zb)={1.15700 + (vdd - 1.8) * (vdd < 1.8 ? -0.8497 : -1.0251)}
.nodeset v(xdut.x21.cm)={0.86356 + (vdd - 1.8) * (vdd < 1.8 ? 0.0030 : -0.0095)}
.nodeset v(xdut.x21.kd1)={0.60094 + (vdd - 1.8) * (vdd < 1.8 ? 1.0077 : 1.2045)}
.nodeset v(xdut.x21.kd2)={0.58610 + (vdd - 1.8) * (vdd < 1.8 ? 1.0088 : 1.1896)}
.nodeset v(xdut.x21.kt)={0.22123 + (vdd - 1.8) * (vdd < 1.8 ? 0.2176 : 0.2349)}
.nodeset v(xdut.x21.ld1)={0.69199 + (vdd - 1.8) * (vdd < 1.8 ? -0.1355 : -0.1652)}
.nodeset v(xdut.x21.ld2)={0.68053 + (vdd - 1.8) * (vdd < 1.8 ? -0.1298 : -0.1740)}
.nodeset v(xdut.x21.lt)={1.28462 + (vdd - 1.8) * (vdd < 1.8 ? -0.8782 : -1.0585)}
.nodeset v(xdut.x21.qa)={0.05422 + (vdd - 1.8) * (vdd < 1.8 ? -0.0020 : 0.0096)}
.nodeset v(xdut.x21.qd)={1.68660 + (vdd - 1.8) * (vdd < 1.8 ? 0.9754 : 0.9633)}
.nodeset v(xdut.x21.trim)={0.55507 + (vdd - 1.8) * (vdd < 1.8 ? 1.1580 : 1.3779)}
.nodeset v(xdut.x21.gates)={0.55507 + (vdd - 1.8) * (vdd < 1.8 ? 1.1580 : 1.3779)}
.nodeset v(xdut.x21.xcmfb.sb)={1.29496 + (vdd - 1.8) * (vdd < 1.8 ? 1.9051 : 2.0750)}
.nodeset v(xdut.x21.xcmfb.sd)={1.35984 + (vdd - 1.8) * (vdd < 1.8 ? 1.9282 : 2.1042)}
.nodeset v(xdut.x21.xcmfb.tail)={0.34865 + (vdd - 1.8) * (vdd < 1.8 ? 0.2298 : 0.2972)}
.nodeset v(xdut.x21.xcmfb.tc)={1.52757 + (vdd - 1.8) * (vdd < 1.8 ? 1.1303 : 1.1944)}
.nodeset v(xdut.x21.xcmfb.tg)={0.68650 + (vdd - 1.8) * (vdd < 1.8 ? -0.1785 : -0.2331)}
.nodeset v(xdut.x21.xtcell.ca)={1.54288 + (vdd - 1.8) * (vdd < 1.8 ? 1.1368 : 1.1916)}
.nodeset v(xdut.x21.xtcell.cb)={1.54288 + (vdd - 1.8) * (vdd < 1.8 ? 1.1368 : 1.1916)}
.nodeset v(xdut.x21.xtcell.ga)={0.86692 + (vdd - 1.8) * (vdd < 1.8 ? 0.0008 : -0.0034)}
.nodeset v(xdut.x21.xtcell.gb)={0.86692 + (vdd - 1.8) * (vdd < 1.8 ? 0.0008 : -0.0034)}
.nodeset v(xdut.x21.xtcell.xa)={0.23518 + (vdd - 1.8) * (vdd < 1.8 ? 0.1967 : 0.2420)}
.nodeset v(xdut.x21.xtcell.xb)={0.23518 + (vdd - 1.8) * (vdd < 1.8 ? 0.1967 : 0.2420)}
.nodeset v(xdut.x21.xtcell.ya)={0.73941 + (vdd - 1.8) * (vdd < 1.8 ? 0.0130 : -0.0027)}
.nodeset v(xdut.x21.xtcell.yb)={0.73941 + (vdd - 1.8) * (vdd < 1.8 ? 0.0130 : -0.0027)}
.nodeset v(xdut.x21.xtcell.za)={1.15807 + (vdd - 1.8) * (vdd < 1.8 ? -0.8501 : -1.0232)}
.nodeset v(xdut.x21.xtcell.zb)={1.15807 + (vdd - 1.8) * (vdd < 1.8 ? -0.8501 : -1.0232)}
.nodeset v(xdut.x23.cm)={0.86590 + (vdd - 1.8) * (vdd < 1.8 ? 0.0018 : -0.0063)}
.nodeset v(xdut.x23.kd1)={0.59934 + (vdd - 1.8) * (vdd < 1.8 ? 1.0083 : 1.2020)}
.nodeset v(xdut.x23.kd2)={0.58754 + (vdd - 1.8) * (vdd < 1.8 ? 1.0085 : 1.1919)}
.nodeset v(xdut.x23.kt)={0.22218 + (vdd - 1.8) * (vdd < 1.8 ? 0.2173 : 0.2362)}
.nodeset v(xdut.x23.ld1)={0.69087 + (vdd - 1.8) * (vdd < 1.8 ? -0.1346 : -0.1667)}
.nodeset v(xdut.x23.ld2)={0.68176 + (vdd - 1.8) * (vdd < 1.8 ? -0.1307 : -0.1723)}
.nodeset v(xdut.x23.lt)={1.28581 + (vdd - 1.8) * (vdd < 1.8 ? -0.8788 : -1.0569)}
.nodeset v(xdut.x23.qa)={0.05542 + (vdd - 1.8) * (vdd < 1.8 ? -0.0024 : 0.0116)}
.nodeset v(xdut.x23.qd)={1.68905 + (vdd - 1.8) * (vdd < 1.8 ? 0.9744 : 0.9668)}
.nodeset v(xdut.x23.trim)={0.57065 + (vdd - 1.8) * (vdd < 1.8 ? 1.1511 : 1.3880)}
.nodeset v(xdut.x23.gates)={0.57065 + (vdd - 1.8) * (vdd < 1.8 ? 1.1511 : 1.3880)}
.nodeset v(xdut.x23.xcmfb.sb)={1.29693 + (vdd - 1.8) * (vdd < 1.8 ? 1.9050 : 2.0774)}
.nodeset v(xdut.x23.xcmfb.sd)={1.35264 + (vdd - 1.8) * (vdd < 1.8 ? 1.9293 : 2.0998)}
.nodeset v(xdut.x23.xcmfb.tail)={0.34953 + (vdd - 1.8) * (vdd < 1.8 ? 0.2294 : 0.2983)}
.nodeset v(xdut.x23.xcmfb.tc)={1.52757 + (vdd - 1.8) * (vdd < 1.8 ? 1.1303 : 1.1944)}
.nodeset v(xdut.x23.xcmfb.tg)={0.68650 + (vdd - 1.8) * (vdd < 1.8 ? -0.1785 : -0.2331)}
.nodeset v(xdut.x23.xtcell.ca)={1.54106 + (vdd - 1.8) * (vdd < 1.8 ? 1.1375 : 1.1909)}
.nodeset v(xdut.x23.xtcell.cb)={1.54106 + (vdd - 1.8) * (vdd < 1.8 ? 1.1375 : 1.1909)}
.nodeset v(xdut.x23.xtcell.ga)={0.86692 + (vdd - 1.8) * (vdd < 1.8 ? 0.0008 : -0.0034)}
.nodeset v(xdut.x23.xtcell.gb)={0.86692 + (vdd - 1.8) * (vdd < 1.8 ? 0.0008 : -0.0034)}
.nodeset v(xdut.x23.xtcell.xa)={0.23519 + (vdd - 1.8) * (vdd < 1.8 ? 0.1967 : 0.2420)}
.nodeset v(xdut.x23.xtcell.xb)={0.23519 + (vdd - 1.8) * (vdd < 1.8 ? 0.1967 : 0.2420)}
.nodeset v(xdut.x23.xtcell.ya)={0.73941 + (vdd - 1.8) * (vdd < 1.8 ? 0.0130 : -0.0027)}
.nodeset v(xdut.x23.xtcell.yb)={0.73941 + (vdd - 1.8) * (vdd < 1.8 ? 0.0130 : -0.0027)}
.nodeset v(xdut.x23.xtcell.za)={1.15808 + (vdd - 1.8) * (vdd < 1.8 ? -0.8501 : -1.0232)}
.nodeset v(xdut.x23.xtcell.zb)={1.15808 + (vdd - 1.8) * (vdd < 1.8 ? -0.8501 : -1.0232)}
.nodeset v(xdut.x32.cm)={0.86692 + (vdd - 1.8) * (vdd < 1.8 ? 0.0008 : -0.0034)}
.nodeset v(xdut.x32.kd1)={0.59864 + (vdd - 1.8) * (vdd < 1.8 ? 1.0089 : 1.1999)}
.nodeset v(xdut.x32.kd2)={0.58817 + (vdd - 1.8) * (vdd < 1.8 ? 1.0081 : 1.1938)}
.nodeset v(xdut.x32.kt)={0.22260 + (vdd - 1.8) * (vdd < 1.8 ? 0.2169 : 0.2374)}
.nodeset v(xdut.x32.ld1)={0.69038 + (vdd - 1.8) * (vdd < 1.8 ? -0.1339 : -0.1680)}
.nodeset v(xdut.x32.ld2)={0.68228 + (vdd - 1.8) * (vdd < 1.8 ? -0.1313 : -0.1709)}
.nodeset v(xdut.x32.lt)={1.28632 + (vdd - 1.8) * (vdd < 1.8 ? -0.8792 : -1.0555)}
.nodeset v(xdut.x32.qa)={0.05594 + (vdd - 1.8) * (vdd < 1.8 ? -0.0029 : 0.0132)}
.nodeset v(xdut.x32.qd)={1.69010 + (vdd - 1.8) * (vdd < 1.8 ? 0.9735 : 0.9699)}
.nodeset v(xdut.x32.trim)={0.57760 + (vdd - 1.8) * (vdd < 1.8 ? 1.1451 : 1.4028)}
.nodeset v(xdut.x32.gates)={0.57760 + (vdd - 1.8) * (vdd < 1.8 ? 1.1451 : 1.4028)}
.nodeset v(xdut.x32.xcmfb.sb)={1.29781 + (vdd - 1.8) * (vdd < 1.8 ? 1.9046 : 2.0797)}
.nodeset v(xdut.x32.xcmfb.sd)={1.34967 + (vdd - 1.8) * (vdd < 1.8 ? 1.9309 : 2.0940)}
.nodeset v(xdut.x32.xcmfb.tail)={0.34992 + (vdd - 1.8) * (vdd < 1.8 ? 0.2290 : 0.2994)}
.nodeset v(xdut.x32.xcmfb.tc)={1.52757 + (vdd - 1.8) * (vdd < 1.8 ? 1.1303 : 1.1944)}
.nodeset v(xdut.x32.xcmfb.tg)={0.68650 + (vdd - 1.8) * (vdd < 1.8 ? -0.1785 : -0.2331)}
.nodeset v(xdut.x32.xtcell.ca)={1.54025 + (vdd - 1.8) * (vdd < 1.8 ? 1.1382 : 1.1894)}
.nodeset v(xdut.x32.xtcell.cb)={1.54025 + (vdd - 1.8) * (vdd < 1.8 ? 1.1382 : 1.1894)}
.nodeset v(xdut.x32.xtcell.ga)={0.86590 + (vdd - 1.8) * (vdd < 1.8 ? 0.0018 : -0.0063)}
.nodeset v(xdut.x32.xtcell.gb)={0.86590 + (vdd - 1.8) * (vdd < 1.8 ? 0.0018 : -0.0063)}
.nodeset v(xdut.x32.xtcell.xa)={0.23478 + (vdd - 1.8) * (vdd < 1.8 ? 0.1971 : 0.2410)}
.nodeset v(xdut.x32.xtcell.xb)={0.23478 + (vdd - 1.8) * (vdd < 1.8 ? 0.1971 : 0.2410)}
.nodeset v(xdut.x32.xtcell.ya)={0.73900 + (vdd - 1.8) * (vdd < 1.8 ? 0.0133 : -0.0038)}
.nodeset v(xdut.x32.xtcell.yb)={0.73900 + (vdd - 1.8) * (vdd < 1.8 ? 0.0133 : -0.0038)}
.nodeset v(xdut.x32.xtcell.za)={1.15775 + (vdd - 1.8) * (vdd < 1.8 ? -0.8499 : -1.0241)}
.nodeset v(xdut.x32.xtcell.zb)={1.15775 + (vdd - 1.8) * (vdd < 1.8 ? -0.8499 : -1.0241)}
.nodeset v(xdut.xbias.bq)={0.69539 + (vdd - 1.8) * (vdd < 1.8 ? 1.0693 : 1.2911)}
.nodeset v(xdut.xbias.gk)={1.80000 + (vdd - 1.8) * (vdd < 1.8 ? 1.0000 : 1.0000)}
.nodeset v(xdut.xbias.gp)={0.00000 + (vdd - 1.8) * (vdd < 1.8 ? -0.0000 : 0.0000)}
.nodeset v(xdut.xbias.ka)={1.14908 + (vdd - 1.8) * (vdd < 1.8 ? 1.7027 : 1.8749)}
.nodeset v(xdut.xbias.kn)={0.03515 + (vdd - 1.8) * (vdd < 1.8 ? 0.0029 : 0.0132)}
.nodeset v(xdut.xbias.kp)={1.65272 + (vdd - 1.8) * (vdd < 1.8 ? 1.0084 : 0.9913)}
.nodeset v(xdut.xbias.rd)={1.20229 + (vdd - 1.8) * (vdd < 1.8 ? 0.9801 : 1.1815)}
.nodeset v(xdut.xbias.xrep.blf)={0.52407 + (vdd - 1.8) * (vdd < 1.8 ? 1.0603 : 1.2603)}
.nodeset v(xdut.xbias.xrep.rc)={1.55004 + (vdd - 1.8) * (vdd < 1.8 ? 1.1379 : 1.2095)}
.nodeset v(xdut.xbias.xrep.rx)={0.23933 + (vdd - 1.8) * (vdd < 1.8 ? 0.1996 : 0.2462)}
.nodeset v(xdut.xbias.xrep.ry)={0.74358 + (vdd - 1.8) * (vdd < 1.8 ? 0.0161 : 0.0014)}
.nodeset v(xdut.xbias.xrep.rz)={1.16136 + (vdd - 1.8) * (vdd < 1.8 ? -0.8476 : -1.0199)}
.nodeset v(xdut.xgina.cm)={0.86356 + (vdd - 1.8) * (vdd < 1.8 ? 0.0030 : -0.0095)}
.nodeset v(xdut.xgina.kd1)={0.60094 + (vdd - 1.8) * (vdd < 1.8 ? 1.0077 : 1.2045)}
.nodeset v(xdut.xgina.kd2)={0.58610 + (vdd - 1.8) * (vdd < 1.8 ? 1.0088 : 1.1896)}
.nodeset v(xdut.xgina.kt)={0.22123 + (vdd - 1.8) * (vdd < 1.8 ? 0.2176 : 0.2349)}
.nodeset v(xdut.xgina.ld1)={0.69199 + (vdd - 1.8) * (vdd < 1.8 ? -0.1355 : -0.1652)}
.nodeset v(xdut.xgina.ld2)={0.68053 + (vdd - 1.8) * (vdd < 1.8 ? -0.1298 : -0.1740)}
.nodeset v(xdut.xgina.lt)={1.28462 + (vdd - 1.8) * (vdd < 1.8 ? -0.8782 : -1.0585)}
.nodeset v(xdut.xgina.qa)={0.05422 + (vdd - 1.8) * (vdd < 1.8 ? -0.0020 : 0.0096)}
.nodeset v(xdut.xgina.qd)={1.68660 + (vdd - 1.8) * (vdd < 1.8 ? 0.9754 : 0.9633)}
.nodeset v(xdut.xgina.trim)={0.55507 + (vdd - 1.8) * (vdd < 1.8 ? 1.1580 : 1.3779)}
.nodeset v(xdut.xgina.gates)={0.55507 + (vdd - 1.8) * (vdd < 1.8 ? 1.1580 : 1.3779)}
.nodeset v(xdut.xgina.xcmfb.sb)={1.29496 + (vdd - 1.8) * (vdd < 1.8 ? 1.9051 : 2.0750)}
.nodeset v(xdut.xgina.xcmfb.sd)={1.35984 + (vdd - 1.8) * (vdd < 1.8 ? 1.9282 : 2.1042)}
.nodeset v(xdut.xgina.xcmfb.tail)={0.34865 + (vdd - 1.8) * (vdd < 1.8 ? 0.2298 : 0.2972)}
.nodeset v(xdut.xgina.xcmfb.tc)={1.52757 + (vdd - 1.8) * (vdd < 1.8 ? 1.1303 : 1.1944)}
.nodeset v(xdut.xgina.xcmfb.tg)={0.68650 + (vdd - 1.8) * (vdd < 1.8 ? -0.1785 : -0.2331)}
.nodeset v(xdut.xgina.xtcell.ca)={1.54288 + (vdd - 1.8) * (vdd < 1.8 ? 1.1368 : 1.1916)}
.nodeset v(xdut.xgina.xtcell.cb)={1.54288 + (vdd - 1.8) * (vdd < 1.8 ? 1.1368 : 1.1916)}
.nodeset v(xdut.xgina.xtcell.ga)={0.87500 + (vdd - 1.8) * (vdd < 1.8 ? 0.0000 : -0.0000)}
.nodeset v(xdut.xgina.xtcell.gb)={0.87500 + (vdd - 1.8) * (vdd < 1.8 ? 0.0000 : -0.0000)}
.nodeset v(xdut.xgina.xtcell.xa)={0.23840 + (vdd - 1.8) * (vdd < 1.8 ? 0.1970 : 0.2435)}
.nodeset v(xdut.xgina.xtcell.xb)={0.23840 + (vdd - 1.8) * (vdd < 1.8 ? 0.1970 : 0.2435)}
.nodeset v(xdut.xgina.xtcell.ya)={0.74264 + (vdd - 1.8) * (vdd < 1.8 ? 0.0136 : -0.0011)}
.nodeset v(xdut.xgina.xtcell.yb)={0.74264 + (vdd - 1.8) * (vdd < 1.8 ? 0.0136 : -0.0011)}
.nodeset v(xdut.xgina.xtcell.za)={1.16060 + (vdd - 1.8) * (vdd < 1.8 ? -0.8491 : -1.0215)}
.nodeset v(xdut.xgina.xtcell.zb)={1.16060 + (vdd - 1.8) * (vdd < 1.8 ? -0.8491 : -1.0215)}
.nodeset v(xdut.xginb.cm)={0.86356 + (vdd - 1.8) * (vdd < 1.8 ? 0.0030 : -0.0095)}
.nodeset v(xdut.xginb.kd1)={0.60094 + (vdd - 1.8) * (vdd < 1.8 ? 1.0077 : 1.2045)}
.nodeset v(xdut.xginb.kd2)={0.58610 + (vdd - 1.8) * (vdd < 1.8 ? 1.0088 : 1.1896)}
.nodeset v(xdut.xginb.kt)={0.22123 + (vdd - 1.8) * (vdd < 1.8 ? 0.2176 : 0.2349)}
.nodeset v(xdut.xginb.ld1)={0.69199 + (vdd - 1.8) * (vdd < 1.8 ? -0.1355 : -0.1652)}
.nodeset v(xdut.xginb.ld2)={0.68053 + (vdd - 1.8) * (vdd < 1.8 ? -0.1298 : -0.1740)}
.nodeset v(xdut.xginb.lt)={1.28462 + (vdd - 1.8) * (vdd < 1.8 ? -0.8782 : -1.0585)}
.nodeset v(xdut.xginb.qa)={0.05422 + (vdd - 1.8) * (vdd < 1.8 ? -0.0020 : 0.0096)}
.nodeset v(xdut.xginb.qd)={1.68660 + (vdd - 1.8) * (vdd < 1.8 ? 0.9754 : 0.9633)}
.nodeset v(xdut.xginb.trim)={0.55507 + (vdd - 1.8) * (vdd < 1.8 ? 1.1580 : 1.3779)}
.nodeset v(xdut.xginb.gates)={0.55507 + (vdd - 1.8) * (vdd < 1.8 ? 1.1580 : 1.3779)}
.nodeset v(xdut.xginb.xcmfb.sb)={1.29496 + (vdd - 1.8) * (vdd < 1.8 ? 1.9051 : 2.0750)}
.nodeset v(xdut.xginb.xcmfb.sd)={1.35984 + (vdd - 1.8) * (vdd < 1.8 ? 1.9282 : 2.1042)}
.nodeset v(xdut.xginb.xcmfb.tail)={0.34865 + (vdd - 1.8) * (vdd < 1.8 ? 0.2298 : 0.2972)}
.nodeset v(xdut.xginb.xcmfb.tc)={1.52757 + (vdd - 1.8) * (vdd < 1.8 ? 1.1303 : 1.1944)}
.nodeset v(xdut.xginb.xcmfb.tg)={0.68650 + (vdd - 1.8) * (vdd < 1.8 ? -0.1785 : -0.2331)}
.nodeset v(xdut.xginb.xtcell.ca)={1.54288 + (vdd - 1.8) * (vdd < 1.8 ? 1.1368 : 1.1916)}
.nodeset v(xdut.xginb.xtcell.cb)={1.54288 + (vdd - 1.8) * (vdd < 1.8 ? 1.1368 : 1.1916)}
.nodeset v(xdut.xginb.xtcell.ga)={0.87500 + (vdd - 1.8) * (vdd < 1.8 ? 0.0000 : -0.0000)}
.nodeset v(xdut.xginb.xtcell.gb)={0.87500 + (vdd - 1.8) * (vdd < 1.8 ? 0.0000 : -0.0000)}
.nodeset v(xdut.xginb.xtcell.xa)={0.23840 + (vdd - 1.8) * (vdd < 1.8 ? 0.1970 : 0.2435)}
.nodeset v(xdut.xginb.xtcell.xb)={0.23840 + (vdd - 1.8) * (vdd < 1.8 ? 0.1970 : 0.2435)}
.nodeset v(xdut.xginb.xtcell.ya)={0.74264 + (vdd - 1.8) * (vdd < 1.8 ? 0.0136 : -0.0011)}
.nodeset v(xdut.xginb.xtcell.yb)={0.74264 + (vdd - 1.8) * (vdd < 1.8 ? 0.0136 : -0.0011)}
.nodeset v(xdut.xginb.xtcell.za)={1.16060 + (vdd - 1.8) * (vdd < 1.8 ? -0.8491 : -1.0215)}
.nodeset v(xdut.xginb.xtcell.zb)={1.16060 + (vdd - 1.8) * (vdd < 1.8 ? -0.8491 : -1.0215)}
.nodeset v(xdut.xgl.cm)={0.86590 + (vdd - 1.8) * (vdd < 1.8 ? 0.0018 : -0.0063)}
.nodeset v(xdut.xgl.kd1)={0.59934 + (vdd - 1.8) * (vdd < 1.8 ? 1.0083 : 1.2020)}
.nodeset v(xdut.xgl.kd2)={0.58754 + (vdd - 1.8) * (vdd < 1.8 ? 1.0085 : 1.1919)}
.nodeset v(xdut.xgl.kt)={0.22218 + (vdd - 1.8) * (vdd < 1.8 ? 0.2173 : 0.2362)}
.nodeset v(xdut.xgl.ld1)={0.69087 + (vdd - 1.8) * (vdd < 1.8 ? -0.1346 : -0.1667)}
.nodeset v(xdut.xgl.ld2)={0.68176 + (vdd - 1.8) * (vdd < 1.8 ? -0.1307 : -0.1723)}
.nodeset v(xdut.xgl.lt)={1.28581 + (vdd - 1.8) * (vdd < 1.8 ? -0.8788 : -1.0569)}
.nodeset v(xdut.xgl.qa)={0.05542 + (vdd - 1.8) * (vdd < 1.8 ? -0.0024 : 0.0116)}
.nodeset v(xdut.xgl.qd)={1.68905 + (vdd - 1.8) * (vdd < 1.8 ? 0.9744 : 0.9668)}
.nodeset v(xdut.xgl.trim)={0.57065 + (vdd - 1.8) * (vdd < 1.8 ? 1.1511 : 1.3880)}
.nodeset v(xdut.xgl.gates)={0.57065 + (vdd - 1.8) * (vdd < 1.8 ? 1.1511 : 1.3880)}
.nodeset v(xdut.xgl.xcmfb.sb)={1.29693 + (vdd - 1.8) * (vdd < 1.8 ? 1.9050 : 2.0774)}
.nodeset v(xdut.xgl.xcmfb.sd)={1.35264 + (vdd - 1.8) * (vdd < 1.8 ? 1.9293 : 2.0998)}
.nodeset v(xdut.xgl.xcmfb.tail)={0.34953 + (vdd - 1.8) * (vdd < 1.8 ? 0.2294 : 0.2983)}
.nodeset v(xdut.xgl.xcmfb.tc)={1.52757 + (vdd - 1.8) * (vdd < 1.8 ? 1.1303 : 1.1944)}
.nodeset v(xdut.xgl.xcmfb.tg)={0.68650 + (vdd - 1.8) * (vdd < 1.8 ? -0.1785 : -0.2331)}
.nodeset v(xdut.xgl.xtcell.ca)={1.54106 + (vdd - 1.8) * (vdd < 1.8 ? 1.1375 : 1.1909)}
.nodeset v(xdut.xgl.xtcell.cb)={1.54106 + (vdd - 1.8) * (vdd < 1.8 ? 1.1375 : 1.1909)}
.nodeset v(xdut.xgl.xtcell.ga)={0.86590 + (vdd - 1.8) * (vdd < 1.8 ? 0.0018 : -0.0063)}
.nodeset v(xdut.xgl.xtcell.gb)={0.86590 + (vdd - 1.8) * (vdd < 1.8 ? 0.0018 : -0.0063)}
.nodeset v(xdut.xgl.xtcell.xa)={0.23478 + (vdd - 1.8) * (vdd < 1.8 ? 0.1971 : 0.2409)}
.nodeset v(xdut.xgl.xtcell.xb)={0.23478 + (vdd - 1.8) * (vdd < 1.8 ? 0.1971 : 0.2409)}
.nodeset v(xdut.xgl.xtcell.ya)={0.73900 + (vdd - 1.8) * (vdd < 1.8 ? 0.0133 : -0.0038)}
.nodeset v(xdut.xgl.xtcell.yb)={0.73900 + (vdd - 1.8) * (vdd < 1.8 ? 0.0133 : -0.0038)}
.nodeset v(xdut.xgl.xtcell.za)={1.15775 + (vdd - 1.8) * (vdd < 1.8 ? -0.8499 : -1.0241)}
.nodeset v(xdut.xgl.xtcell.zb)={1.15775 + (vdd - 1.8) * (vdd < 1.8 ? -0.8499 : -1.0241)}
.nodeset v(xdut.xgs.cm)={0.86356 + (vdd - 1.8) * (vdd < 1.8 ? 0.0030 : -0.0095)}
.nodeset v(xdut.xgs.kd1)={0.60094 + (vdd - 1.8) * (vdd < 1.8 ? 1.0077 : 1.2045)}
.nodeset v(xdut.xgs.kd2)={0.58610 + (vdd - 1.8) * (vdd < 1.8 ? 1.0088 : 1.1896)}
.nodeset v(xdut.xgs.kt)={0.22123 + (vdd - 1.8) * (vdd < 1.8 ? 0.2176 : 0.2349)}
.nodeset v(xdut.xgs.ld1)={0.69199 + (vdd - 1.8) * (vdd < 1.8 ? -0.1355 : -0.1652)}
.nodeset v(xdut.xgs.ld2)={0.68053 + (vdd - 1.8) * (vdd < 1.8 ? -0.1298 : -0.1740)}
.nodeset v(xdut.xgs.lt)={1.28462 + (vdd - 1.8) * (vdd < 1.8 ? -0.8782 : -1.0585)}
.nodeset v(xdut.xgs.qa)={0.05422 + (vdd - 1.8) * (vdd < 1.8 ? -0.0020 : 0.0096)}
.nodeset v(xdut.xgs.qd)={1.68660 + (vdd - 1.8) * (vdd < 1.8 ? 0.9754 : 0.9633)}
.nodeset v(xdut.xgs.trim)={0.55507 + (vdd - 1.8) * (vdd < 1.8 ? 1.1580 : 1.3779)}
.nodeset v(xdut.xgs.gates)={0.55507 + (vdd - 1.8) * (vdd < 1.8 ? 1.1580 : 1.3779)}
.nodeset v(xdut.xgs.xcmfb.sb)={1.29496 + (vdd - 1.8) * (vdd < 1.8 ? 1.9051 : 2.0750)}
.nodeset v(xdut.xgs.xcmfb.sd)={1.35984 + (vdd - 1.8) * (vdd < 1.8 ? 1.9282 : 2.1042)}
.nodeset v(xdut.xgs.xcmfb.tail)={0.34865 + (vdd - 1.8) * (vdd < 1.8 ? 0.2298 : 0.2972)}
.nodeset v(xdut.xgs.xcmfb.tc)={1.52757 + (vdd - 1.8) * (vdd < 1.8 ? 1.1303 : 1.1944)}
.nodeset v(xdut.xgs.xcmfb.tg)={0.68650 + (vdd - 1.8) * (vdd < 1.8 ? -0.1785 : -0.2331)}
.nodeset v(xdut.xgs.xtcell.ca)={1.54288 + (vdd - 1.8) * (vdd < 1.8 ? 1.1368 : 1.1916)}
.nodeset v(xdut.xgs.xtcell.cb)={1.54288 + (vdd - 1.8) * (vdd < 1.8 ? 1.1368 : 1.1916)}
.nodeset v(xdut.xgs.xtcell.ga)={0.86356 + (vdd - 1.8) * (vdd < 1.8 ? 0.0030 : -0.0095)}
.nodeset v(xdut.xgs.xtcell.gb)={0.86356 + (vdd - 1.8) * (vdd < 1.8 ? 0.0030 : -0.0095)}
.nodeset v(xdut.xgs.xtcell.xa)={0.23383 + (vdd - 1.8) * (vdd < 1.8 ? 0.1974 : 0.2398)}
.nodeset v(xdut.xgs.xtcell.xb)={0.23383 + (vdd - 1.8) * (vdd < 1.8 ? 0.1974 : 0.2398)}
.nodeset v(xdut.xgs.xtcell.ya)={0.73803 + (vdd - 1.8) * (vdd < 1.8 ? 0.0136 : -0.0050)}
.nodeset v(xdut.xgs.xtcell.yb)={0.73803 + (vdd - 1.8) * (vdd < 1.8 ? 0.0136 : -0.0050)}
.nodeset v(xdut.xgs.xtcell.za)={1.15699 + (vdd - 1.8) * (vdd < 1.8 ? -0.8497 : -1.0251)}
.nodeset v(xdut.xgs.xtcell.zb)={1.15699 + (vdd - 1.8) * (vdd < 1.8 ? -0.8497 : -1.0251)}
.nodeset v(xdut.xvcbuf.cz)={0.63554 + (vdd - 1.8) * (vdd < 1.8 ? -0.1281 : -0.1701)}
.nodeset v(xdut.xvcbuf.d1)={1.51093 + (vdd - 1.8) * (vdd < 1.8 ? 1.1436 : 1.1867)}
.nodeset v(xdut.xvcbuf.d2)={1.51105 + (vdd - 1.8) * (vdd < 1.8 ? 1.1437 : 1.1868)}
.nodeset v(xdut.xvcbuf.n1)={0.62895 + (vdd - 1.8) * (vdd < 1.8 ? -0.1298 : -0.1820)}
.nodeset v(xdut.xvcbuf.o1)={0.63554 + (vdd - 1.8) * (vdd < 1.8 ? -0.1281 : -0.1701)}
.nodeset v(xdut.xvcbuf.pb)={0.72603 + (vdd - 1.8) * (vdd < 1.8 ? 1.0169 : 1.2135)}
.nodeset v(xdut.xvcbuf.pc)={0.95587 + (vdd - 1.8) * (vdd < 1.8 ? 2.0362 : 2.2621)}
.nodeset v(xdut.xvcbuf.rc)={1.51981 + (vdd - 1.8) * (vdd < 1.8 ? 1.1786 : 1.2239)}
.nodeset v(xdut.xvcbuf.tail)={0.65139 + (vdd - 1.8) * (vdd < 1.8 ? 0.2682 : 0.3474)}
.nodeset v(xdut.xvcbufi.cz)={0.63554 + (vdd - 1.8) * (vdd < 1.8 ? -0.1281 : -0.1701)}
.nodeset v(xdut.xvcbufi.d1)={1.52148 + (vdd - 1.8) * (vdd < 1.8 ? 1.1118 : 1.1444)}
.nodeset v(xdut.xvcbufi.d2)={1.52140 + (vdd - 1.8) * (vdd < 1.8 ? 1.1125 : 1.1454)}
.nodeset v(xdut.xvcbufi.ib)={0.67528 + (vdd - 1.8) * (vdd < 1.8 ? -0.1419 : -0.1799)}
.nodeset v(xdut.xvcbufi.n1)={0.64003 + (vdd - 1.8) * (vdd < 1.8 ? -0.1693 : -0.2271)}
.nodeset v(xdut.xvcbufi.o1)={0.63554 + (vdd - 1.8) * (vdd < 1.8 ? -0.1281 : -0.1701)}
.nodeset v(xdut.xvcbufi.pb)={0.72603 + (vdd - 1.8) * (vdd < 1.8 ? 1.0169 : 1.2135)}
.nodeset v(xdut.xvcbufi.pc)={0.95587 + (vdd - 1.8) * (vdd < 1.8 ? 2.0362 : 2.2621)}
.nodeset v(xdut.xvcbufi.rab)={0.77900 + (vdd - 1.8) * (vdd < 1.8 ? 0.2521 : 0.3283)}
.nodeset v(xdut.xvcbufi.rc)={1.51981 + (vdd - 1.8) * (vdd < 1.8 ? 1.1786 : 1.2239)}
.nodeset v(xdut.xvcbufi.rcd)={0.77900 + (vdd - 1.8) * (vdd < 1.8 ? 0.2521 : 0.3283)}
.nodeset v(xdut.xvcbufi.s1)={0.65576 + (vdd - 1.8) * (vdd < 1.8 ? 0.2580 : 0.3379)}
.nodeset v(xdut.xvcbufi.s2)={0.65579 + (vdd - 1.8) * (vdd < 1.8 ? 0.2576 : 0.3375)}
.nodeset v(xdut.xvcbufi.sa)={0.77900 + (vdd - 1.8) * (vdd < 1.8 ? 0.2521 : 0.3283)}
.nodeset v(xdut.xvcbufi.sb)={0.77900 + (vdd - 1.8) * (vdd < 1.8 ? 0.2521 : 0.3283)}
.nodeset v(xdut.xvcbufi.sc)={0.77900 + (vdd - 1.8) * (vdd < 1.8 ? 0.2521 : 0.3283)}
.nodeset v(xdut.xvcbufi.sd)={0.77900 + (vdd - 1.8) * (vdd < 1.8 ? 0.2521 : 0.3283)}
.nodeset v(xdut.xbank1.a0)={0.86356 + (vdd - 1.8) * (vdd < 1.8 ? 0.0030 : -0.0095)}
.nodeset v(xdut.xbank1.b0)={0.86356 + (vdd - 1.8) * (vdd < 1.8 ? 0.0030 : -0.0095)}
.nodeset v(xdut.xbank1.g0)={(1 - code0) * (0.86356 + (vdd - 1.8) * (vdd < 1.8 ? 0.0030 : -0.0095))}
.nodeset v(xdut.xbank1.h0)={(1 - code0) * (0.86356 + (vdd - 1.8) * (vdd < 1.8 ? 0.0030 : -0.0095))}
.nodeset v(xdut.xbank1.codeb0)={(1 - code0) * vdd}
.nodeset v(xdut.xbank1.a1)={0.86356 + (vdd - 1.8) * (vdd < 1.8 ? 0.0030 : -0.0095)}
.nodeset v(xdut.xbank1.b1)={0.86356 + (vdd - 1.8) * (vdd < 1.8 ? 0.0030 : -0.0095)}
.nodeset v(xdut.xbank1.g1)={(1 - code1) * (0.86356 + (vdd - 1.8) * (vdd < 1.8 ? 0.0030 : -0.0095))}
.nodeset v(xdut.xbank1.h1)={(1 - code1) * (0.86356 + (vdd - 1.8) * (vdd < 1.8 ? 0.0030 : -0.0095))}
.nodeset v(xdut.xbank1.codeb1)={(1 - code1) * vdd}
.nodeset v(xdut.xbank1.a2)={0.86356 + (vdd - 1.8) * (vdd < 1.8 ? 0.0030 : -0.0095)}
.nodeset v(xdut.xbank1.b2)={0.86356 + (vdd - 1.8) * (vdd < 1.8 ? 0.0030 : -0.0095)}
.nodeset v(xdut.xbank1.g2)={(1 - code2) * (0.86356 + (vdd - 1.8) * (vdd < 1.8 ? 0.0030 : -0.0095))}
.nodeset v(xdut.xbank1.h2)={(1 - code2) * (0.86356 + (vdd - 1.8) * (vdd < 1.8 ? 0.0030 : -0.0095))}
.nodeset v(xdut.xbank1.codeb2)={(1 - code2) * vdd}
.nodeset v(xdut.xbank1.a3)={0.86356 + (vdd - 1.8) * (vdd < 1.8 ? 0.0030 : -0.0095)}
.nodeset v(xdut.xbank1.b3)={0.86356 + (vdd - 1.8) * (vdd < 1.8 ? 0.0030 : -0.0095)}
.nodeset v(xdut.xbank1.g3)={(1 - code3) * (0.86356 + (vdd - 1.8) * (vdd < 1.8 ? 0.0030 : -0.0095))}
.nodeset v(xdut.xbank1.h3)={(1 - code3) * (0.86356 + (vdd - 1.8) * (vdd < 1.8 ? 0.0030 : -0.0095))}
.nodeset v(xdut.xbank1.codeb3)={(1 - code3) * vdd}
.nodeset v(xdut.xbank2.a0)={0.86692 + (vdd - 1.8) * (vdd < 1.8 ? 0.0008 : -0.0034)}
.nodeset v(xdut.xbank2.b0)={0.86692 + (vdd - 1.8) * (vdd < 1.8 ? 0.0008 : -0.0034)}
.nodeset v(xdut.xbank2.g0)={(1 - code0) * (0.86692 + (vdd - 1.8) * (vdd < 1.8 ? 0.0008 : -0.0034))}
.nodeset v(xdut.xbank2.h0)={(1 - code0) * (0.86692 + (vdd - 1.8) * (vdd < 1.8 ? 0.0008 : -0.0034))}
.nodeset v(xdut.xbank2.codeb0)={(1 - code0) * vdd}
.nodeset v(xdut.xbank2.a1)={0.86692 + (vdd - 1.8) * (vdd < 1.8 ? 0.0008 : -0.0034)}
.nodeset v(xdut.xbank2.b1)={0.86692 + (vdd - 1.8) * (vdd < 1.8 ? 0.0008 : -0.0034)}
.nodeset v(xdut.xbank2.g1)={(1 - code1) * (0.86692 + (vdd - 1.8) * (vdd < 1.8 ? 0.0008 : -0.0034))}
.nodeset v(xdut.xbank2.h1)={(1 - code1) * (0.86692 + (vdd - 1.8) * (vdd < 1.8 ? 0.0008 : -0.0034))}
.nodeset v(xdut.xbank2.codeb1)={(1 - code1) * vdd}
.nodeset v(xdut.xbank2.a2)={0.86692 + (vdd - 1.8) * (vdd < 1.8 ? 0.0008 : -0.0034)}
.nodeset v(xdut.xbank2.b2)={0.86692 + (vdd - 1.8) * (vdd < 1.8 ? 0.0008 : -0.0034)}
.nodeset v(xdut.xbank2.g2)={(1 - code2) * (0.86692 + (vdd - 1.8) * (vdd < 1.8 ? 0.0008 : -0.0034))}
.nodeset v(xdut.xbank2.h2)={(1 - code2) * (0.86692 + (vdd - 1.8) * (vdd < 1.8 ? 0.0008 : -0.0034))}
.nodeset v(xdut.xbank2.codeb2)={(1 - code2) * vdd}
.nodeset v(xdut.xbank2.a3)={0.86692 + (vdd - 1.8) * (vdd < 1.8 ? 0.0008 : -0.0034)}
.nodeset v(xdut.xbank2.b3)={0.86692 + (vdd - 1.8) * (vdd < 1.8 ? 0.0008 : -0.0034)}
.nodeset v(xdut.xbank2.g3)={(1 - code3) * (0.86692 + (vdd - 1.8) * (vdd < 1.8 ? 0.0008 : -0.0034))}
.nodeset v(xdut.xbank2.h3)={(1 - code3) * (0.86692 + (vdd - 1.8) * (vdd < 1.8 ? 0.0008 : -0.0034))}
.nodeset v(xdut.xbank2.codeb3)={(1 - code3) * vdd}
.nodeset v(xdut.xbank3.a0)={0.86590 + (vdd - 1.8) * (vdd < 1.8 ? 0.0018 : -0.0063)}
.nodeset v(xdut.xbank3.b0)={0.86590 + (vdd - 1.8) * (vdd < 1.8 ? 0.0018 : -0.0063)}
.nodeset v(xdut.xbank3.g0)={(1 - code0) * (0.86590 + (vdd - 1.8) * (vdd < 1.8 ? 0.0018 : -0.0063))}
.nodeset v(xdut.xbank3.h0)={(1 - code0) * (0.86590 + (vdd - 1.8) * (vdd < 1.8 ? 0.0018 : -0.0063))}
.nodeset v(xdut.xbank3.codeb0)={(1 - code0) * vdd}
.nodeset v(xdut.xbank3.a1)={0.86590 + (vdd - 1.8) * (vdd < 1.8 ? 0.0018 : -0.0063)}
.nodeset v(xdut.xbank3.b1)={0.86590 + (vdd - 1.8) * (vdd < 1.8 ? 0.0018 : -0.0063)}
.nodeset v(xdut.xbank3.g1)={(1 - code1) * (0.86590 + (vdd - 1.8) * (vdd < 1.8 ? 0.0018 : -0.0063))}
.nodeset v(xdut.xbank3.h1)={(1 - code1) * (0.86590 + (vdd - 1.8) * (vdd < 1.8 ? 0.0018 : -0.0063))}
.nodeset v(xdut.xbank3.codeb1)={(1 - code1) * vdd}
.nodeset v(xdut.xbank3.a2)={0.86590 + (vdd - 1.8) * (vdd < 1.8 ? 0.0018 : -0.0063)}
.nodeset v(xdut.xbank3.b2)={0.86590 + (vdd - 1.8) * (vdd < 1.8 ? 0.0018 : -0.0063)}
.nodeset v(xdut.xbank3.g2)={(1 - code2) * (0.86590 + (vdd - 1.8) * (vdd < 1.8 ? 0.0018 : -0.0063))}
.nodeset v(xdut.xbank3.h2)={(1 - code2) * (0.86590 + (vdd - 1.8) * (vdd < 1.8 ? 0.0018 : -0.0063))}
.nodeset v(xdut.xbank3.codeb2)={(1 - code2) * vdd}
.nodeset v(xdut.xbank3.a3)={0.86590 + (vdd - 1.8) * (vdd < 1.8 ? 0.0018 : -0.0063)}
.nodeset v(xdut.xbank3.b3)={0.86590 + (vdd - 1.8) * (vdd < 1.8 ? 0.0018 : -0.0063)}
.nodeset v(xdut.xbank3.g3)={(1 - code3) * (0.86590 + (vdd - 1.8) * (vdd < 1.8 ? 0.0018 : -0.0063))}
.nodeset v(xdut.xbank3.h3)={(1 - code3) * (0.86590 + (vdd - 1.8) * (vdd < 1.8 ? 0.0018 : -0.0063))}
.nodeset v(xdut.xbank3.codeb3)={(1 - code3) * vdd}

* Differential drive, switched off while a loop is measured
vsp  sp  vcmsrc  dc 0  ac 0.5
vsn  sn  vcmsrc  dc 0  ac 0.5 180

* ----------------------------------------------------------------------------
* Opened unit and top
* ----------------------------------------------------------------------------
.subckt gm_core_open inp inn outp outn vcb vcm bn bp bl bc vdd vss
xtcell inp inn outp outn vcb gates bn bp bl bc vdd vss tcell
vinject gates trim dc 0 ac 0
xcmfb   outp  outn  cm    cm    vcm   trim  bn    bp    bl    bc    vdd   vss   cmfb
xmkt    kt    bn    vss   vss   sky130_fd_pr__nfet_01v8     w=20  l=4    nf=2  ad=4.35  as=4.35  pd=30.87 ps=30.87
xmk1    kd1   cm    kt    vss   sky130_fd_pr__nfet_01v8_lvt w=2.5 l=1    nf=1  ad=0.725 as=0.725 pd=5.58  ps=5.58
xmk2    kd2   vcm   kt    vss   sky130_fd_pr__nfet_01v8_lvt w=2.5 l=1    nf=1  ad=0.725 as=0.725 pd=5.58  ps=5.58
xmkd1   kd1   kd1   vdd   vdd   sky130_fd_pr__pfet_01v8     w=10  l=2    nf=1  ad=2.9   as=2.9   pd=20.58 ps=20.58
xmkd2   kd2   kd2   vdd   vdd   sky130_fd_pr__pfet_01v8     w=10  l=2    nf=1  ad=2.9   as=2.9   pd=20.58 ps=20.58
xmkc1   qa    kd1   vdd   vdd   sky130_fd_pr__pfet_01v8     w=10  l=2    nf=1  ad=2.9   as=2.9   pd=20.58 ps=20.58
xmkr1   qa    bn    vss   vss   sky130_fd_pr__nfet_01v8     w=16  l=4    nf=2  ad=3.48  as=3.48  pd=24.87 ps=24.87
xmkq    qa    qa    vss   vss   sky130_fd_pr__nfet_01v8     w=1.25 l=0.5  nf=1  ad=0.3625 as=0.3625 pd=3.08  ps=3.08
xmdnp   outp  qa    vss   vss   sky130_fd_pr__nfet_01v8     w=25  l=0.5  nf=5  ad=4.35  as=4.35  pd=31.74 ps=31.74
xmdnn   outn  qa    vss   vss   sky130_fd_pr__nfet_01v8     w=25  l=0.5  nf=5  ad=4.35  as=4.35  pd=31.74 ps=31.74
xmlt    lt    bp    vdd   vdd   sky130_fd_pr__pfet_01v8     w=45  l=4    nf=3  ad=8.7   as=8.7   pd=61.16 ps=61.16
xml1    ld1   cm    lt    lt    sky130_fd_pr__pfet_01v8_lvt w=40  l=0.5  nf=10 ad=6.38  as=6.38  pd=47.19 ps=47.19
xml2    ld2   vcm   lt    lt    sky130_fd_pr__pfet_01v8_lvt w=40  l=0.5  nf=10 ad=6.38  as=6.38  pd=47.19 ps=47.19
xmld1   ld1   ld1   vss   vss   sky130_fd_pr__nfet_01v8     w=10  l=2    nf=1  ad=2.9   as=2.9   pd=20.58 ps=20.58
xmld2   ld2   ld2   vss   vss   sky130_fd_pr__nfet_01v8     w=10  l=2    nf=1  ad=2.9   as=2.9   pd=20.58 ps=20.58
xmlc1   qd    ld1   vss   vss   sky130_fd_pr__nfet_01v8     w=10  l=2    nf=1  ad=2.9   as=2.9   pd=20.58 ps=20.58
xmlr1   qd    bp    vdd   vdd   sky130_fd_pr__pfet_01v8     w=36  l=4    nf=3  ad=6.96  as=6.96  pd=49.16 ps=49.16
xmlq    qd    qd    vdd   vdd   sky130_fd_pr__pfet_01v8     w=5   l=0.5  nf=1  ad=1.45  as=1.45  pd=10.58 ps=10.58
xmupp   outp  qd    vdd   vdd   sky130_fd_pr__pfet_01v8     w=30  l=0.5  nf=15 ad=4.64  as=4.64  pd=36.64 ps=36.64
xmupn   outn  qd    vdd   vdd   sky130_fd_pr__pfet_01v8     w=30  l=0.5  nf=15 ad=4.64  as=4.64  pd=36.64 ps=36.64
cwtrim trim vss 62f
cwcm cm vss 113f
cwqa qa vss 77f
cwqd qd vss 89f
cwoutp outp vss 135f
cwoutn outn vss 135f
.ends gm_core_open

.subckt yamgmc_open inp inn outp outn vc vcm iref code3 code2 code1 code0 vdd vss
xgina inp inn n1p n1n vcbi vcm bn bp bl bc vdd vss gm_core_open
xginb inp inn n1p n1n vcbi vcm bn bp bl bc vdd vss gm_core_open
xgs n1p n1n n1n n1p vcb vcm bn bp bl bc vdd vss gm_core_open
xgl outp outn outn outp vcb vcm bn bp bl bc vdd vss gm_core_open
x12 n1p n1n n2p n2n vcb vcm bn bp bl bc vdd vss gm_core_open
x21 n2lp n2ln n1n n1p vcb vcm bn bp bl bc vdd vss gm_core_open
x23 n2lp n2ln outp outn vcb vcm bn bp bl bc vdd vss gm_core_open
x32 outp outn n2n n2p vcb vcm bn bp bl bc vdd vss gm_core_open
xrl2p   n2p   n2lp  vss   sky130_fd_pr__res_high_po_0p69 l={lag2_l}
xrl2n   n2n   n2ln  vss   sky130_fd_pr__res_high_po_0p69 l={lag2_l}
xc1a    n1p   n1n   sky130_fd_pr__cap_mim_m3_1 w={c1_fixed_w} l={c1_fixed_w}
xc1b    n1n   n1p   sky130_fd_pr__cap_mim_m3_1 w={c1_fixed_w} l={c1_fixed_w}
xc1c    n1p   n1n   sky130_fd_pr__cap_mim_m3_1 w={c1_fixed_w} l={c1_fixed_w}
xc1d    n1n   n1p   sky130_fd_pr__cap_mim_m3_1 w={c1_fixed_w} l={c1_fixed_w}
xcla    n2p   n2n   sky130_fd_pr__cap_mim_m3_1 w={cl_fixed_w} l={cl_fixed_w}
xclb    n2n   n2p   sky130_fd_pr__cap_mim_m3_1 w={cl_fixed_w} l={cl_fixed_w}
xclc    n2p   n2n   sky130_fd_pr__cap_mim_m3_1 w={cl_fixed_w} l={cl_fixed_w}
xcld    n2n   n2p   sky130_fd_pr__cap_mim_m3_1 w={cl_fixed_w} l={cl_fixed_w}
xc3a    outp  outn  sky130_fd_pr__cap_mim_m3_1 w={c3_fixed_w} l={c3_fixed_w}
xc3b    outn  outp  sky130_fd_pr__cap_mim_m3_1 w={c3_fixed_w} l={c3_fixed_w}
xc3c    outp  outn  sky130_fd_pr__cap_mim_m3_1 w={c3_fixed_w} l={c3_fixed_w}
xc3d    outn  outp  sky130_fd_pr__cap_mim_m3_1 w={c3_fixed_w} l={c3_fixed_w}
xc2p    n1p   outp  sky130_fd_pr__cap_mim_m3_1 w={c2_w} l={c2_w}
xc2n    n1n   outn  sky130_fd_pr__cap_mim_m3_1 w={c2_w} l={c2_w}
xbank1  n1p   n1n   code3 code2 code1 code0 vdd vss  capbank pn_w={c1_pn_w} gnd_w={c1_gnd_w} tg_w={c1_tg_w} sw_w={c1_sw_w}
xbank2  n2p   n2n   code3 code2 code1 code0 vdd vss  capbank pn_w={cl_pn_w} gnd_w={cl_gnd_w} tg_w={cl_tg_w} sw_w={cl_sw_w}
xbank3  outp  outn  code3 code2 code1 code0 vdd vss  capbank pn_w={c3_pn_w} gnd_w={c3_gnd_w} tg_w={c3_tg_w} sw_w={c3_sw_w}
xcg1pa  n1p   vss   sky130_fd_pr__cap_mim_m3_1 w={c1_cm_w} l={c1_cm_w}
xcg1pb  n1p   vss   sky130_fd_pr__cap_mim_m3_1 w={c1_cm_w} l={c1_cm_w}
xcg1na  n1n   vss   sky130_fd_pr__cap_mim_m3_1 w={c1_cm_w} l={c1_cm_w}
xcg1nb  n1n   vss   sky130_fd_pr__cap_mim_m3_1 w={c1_cm_w} l={c1_cm_w}
xcg2pa  n2p   vss   sky130_fd_pr__cap_mim_m3_1 w={cl_cm_w} l={cl_cm_w}
xcg2pb  n2p   vss   sky130_fd_pr__cap_mim_m3_1 w={cl_cm_w} l={cl_cm_w}
xcg2na  n2n   vss   sky130_fd_pr__cap_mim_m3_1 w={cl_cm_w} l={cl_cm_w}
xcg2nb  n2n   vss   sky130_fd_pr__cap_mim_m3_1 w={cl_cm_w} l={cl_cm_w}
xcg3p   outp  vss   sky130_fd_pr__cap_mim_m3_1 w={c3_cm_w} l={c3_cm_w}
xcg3n   outn  vss   sky130_fd_pr__cap_mim_m3_1 w={c3_cm_w} l={c3_cm_w}
cw1p    n1p   vss   50f
cw1n    n1n   vss   50f
cw2p    n2p   vss   50f
cw2n    n2n   vss   50f
cw3p    outp  vss   50f
cw3n    outn  vss   50f
cw2lp   n2lp  vss   20f
cw2ln   n2ln  vss   20f
xbias   iref  vcm   vcb   bn    bp    bl    bc    ivc   vdd   vss  bias
xvcbuf  vc    vcb   vcb   ivc   vdd   vss   vcbuf
xvcbufi vc    vcbi  vcbi  inp   inn   vcm   bp    vdd   vss   vcbufi
.ends yamgmc_open

.save v(xdut.xgina.trim) v(xdut.xgina.gates) v(xdut.x12.trim) v(xdut.x12.gates) v(xdut.xgl.trim) v(xdut.xgl.gates)

.include vcsearch.inc

.control
set num_threads=1

* Return ratio of each node, read by python -m yamgmc loop
setplot const
alter @vsp[acmag] = 0
alter @vsn[acmag] = 0

* Node 1, opened at xgina, xginb, xgs, x21
alter @v.xdut.xgina.vinject[acmag] = 1
alter @v.xdut.xginb.vinject[acmag] = 1
alter @v.xdut.xgs.vinject[acmag] = 1
alter @v.xdut.x21.vinject[acmag] = 1
ac dec 50 10k 1g
let trim1 = v(xdut.xgina.trim)
let gates1 = v(xdut.xgina.gates)
write cmloop1.raw trim1 gates1
setplot const

* Node 2, opened at x12, x32
alter @v.xdut.xgina.vinject[acmag] = 0
alter @v.xdut.xginb.vinject[acmag] = 0
alter @v.xdut.xgs.vinject[acmag] = 0
alter @v.xdut.x21.vinject[acmag] = 0
alter @v.xdut.x12.vinject[acmag] = 1
alter @v.xdut.x32.vinject[acmag] = 1
ac dec 50 10k 1g
let trim2 = v(xdut.x12.trim)
let gates2 = v(xdut.x12.gates)
write cmloop2.raw trim2 gates2
setplot const

* Node 3, opened at xgl, x23
alter @v.xdut.x12.vinject[acmag] = 0
alter @v.xdut.x32.vinject[acmag] = 0
alter @v.xdut.xgl.vinject[acmag] = 1
alter @v.xdut.x23.vinject[acmag] = 1
ac dec 50 10k 1g
let trim3 = v(xdut.xgl.trim)
let gates3 = v(xdut.xgl.gates)
write cmloop3.raw trim3 gates3
setplot const
.endc
.end
