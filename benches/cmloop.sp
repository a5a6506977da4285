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
.nodeset v(outn)={0.86699 + (vdd - 1.8) * (vdd < 1.8 ? 0.0027 : -0.0041)}
.nodeset v(outp)={0.86699 + (vdd - 1.8) * (vdd < 1.8 ? 0.0027 : -0.0041)}
.nodeset v(xdut.bc)={0.39137 + (vdd - 1.8) * (vdd < 1.8 ? 1.3366 : 1.5911)}
.nodeset v(xdut.bl)={0.52452 + (vdd - 1.8) * (vdd < 1.8 ? 1.0992 : 1.2969)}
.nodeset v(xdut.bn)={0.68797 + (vdd - 1.8) * (vdd < 1.8 ? -0.1620 : -0.1929)}
.nodeset v(xdut.bp)={0.52469 + (vdd - 1.8) * (vdd < 1.8 ? 1.0354 : 1.2097)}
.nodeset v(xdut.ivc)={0.67515 + (vdd - 1.8) * (vdd < 1.8 ? -0.1524 : -0.1899)}
.nodeset v(xdut.n1n)={0.86485 + (vdd - 1.8) * (vdd < 1.8 ? 0.0038 : -0.0067)}
.nodeset v(xdut.n1p)={0.86485 + (vdd - 1.8) * (vdd < 1.8 ? 0.0038 : -0.0067)}
.nodeset v(xdut.n2n)={0.86799 + (vdd - 1.8) * (vdd < 1.8 ? 0.0018 : -0.0013)}
.nodeset v(xdut.n2p)={0.86799 + (vdd - 1.8) * (vdd < 1.8 ? 0.0018 : -0.0013)}
.nodeset v(xdut.vcb)={0.73003 + (vdd - 1.8) * (vdd < 1.8 ? 0.0000 : 0.0001)}
.nodeset v(xdut.vcbi)={0.73002 + (vdd - 1.8) * (vdd < 1.8 ? 0.0001 : 0.0001)}
.nodeset v(xdut.x12.cm)={0.86799 + (vdd - 1.8) * (vdd < 1.8 ? 0.0018 : -0.0013)}
.nodeset v(xdut.x12.kd1)={0.62360 + (vdd - 1.8) * (vdd < 1.8 ? 1.0236 : 1.2054)}
.nodeset v(xdut.x12.kd2)={0.61472 + (vdd - 1.8) * (vdd < 1.8 ? 1.0237 : 1.2013)}
.nodeset v(xdut.x12.kt)={0.22037 + (vdd - 1.8) * (vdd < 1.8 ? 0.2662 : 0.2858)}
.nodeset v(xdut.x12.ld1)={0.69651 + (vdd - 1.8) * (vdd < 1.8 ? -0.1565 : -0.1942)}
.nodeset v(xdut.x12.ld2)={0.68941 + (vdd - 1.8) * (vdd < 1.8 ? -0.1525 : -0.1946)}
.nodeset v(xdut.x12.lt)={1.28640 + (vdd - 1.8) * (vdd < 1.8 ? -0.8920 : -1.0685)}
.nodeset v(xdut.x12.qa)={0.05754 + (vdd - 1.8) * (vdd < 1.8 ? -0.0064 : 0.0087)}
.nodeset v(xdut.x12.qd)={1.68952 + (vdd - 1.8) * (vdd < 1.8 ? 0.9781 : 0.9773)}
.nodeset v(xdut.x12.trim)={0.64088 + (vdd - 1.8) * (vdd < 1.8 ? 1.1810 : 1.4349)}
.nodeset v(xdut.x12.gates)={0.64088 + (vdd - 1.8) * (vdd < 1.8 ? 1.1810 : 1.4349)}
.nodeset v(xdut.x12.xcmfb.sb)={1.30017 + (vdd - 1.8) * (vdd < 1.8 ? 1.9286 : 2.1066)}
.nodeset v(xdut.x12.xcmfb.sd)={1.34997 + (vdd - 1.8) * (vdd < 1.8 ? 1.9455 : 2.1119)}
.nodeset v(xdut.x12.xcmfb.tail)={0.35098 + (vdd - 1.8) * (vdd < 1.8 ? 0.2396 : 0.3119)}
.nodeset v(xdut.x12.xcmfb.tc)={1.55901 + (vdd - 1.8) * (vdd < 1.8 ? 1.1337 : 1.1596)}
.nodeset v(xdut.x12.xcmfb.tg)={0.68527 + (vdd - 1.8) * (vdd < 1.8 ? -0.1987 : -0.2544)}
.nodeset v(xdut.x12.xtcell.ca)={1.57157 + (vdd - 1.8) * (vdd < 1.8 ? 1.1414 : 1.1557)}
.nodeset v(xdut.x12.xtcell.cb)={1.57157 + (vdd - 1.8) * (vdd < 1.8 ? 1.1414 : 1.1557)}
.nodeset v(xdut.x12.xtcell.ga)={0.86485 + (vdd - 1.8) * (vdd < 1.8 ? 0.0038 : -0.0067)}
.nodeset v(xdut.x12.xtcell.gb)={0.86485 + (vdd - 1.8) * (vdd < 1.8 ? 0.0038 : -0.0067)}
.nodeset v(xdut.x12.xtcell.xa)={0.23610 + (vdd - 1.8) * (vdd < 1.8 ? 0.2201 : 0.2642)}
.nodeset v(xdut.x12.xtcell.xb)={0.23610 + (vdd - 1.8) * (vdd < 1.8 ? 0.2201 : 0.2642)}
.nodeset v(xdut.x12.xtcell.ya)={0.74006 + (vdd - 1.8) * (vdd < 1.8 ? 0.0311 : 0.0141)}
.nodeset v(xdut.x12.xtcell.yb)={0.74006 + (vdd - 1.8) * (vdd < 1.8 ? 0.0311 : 0.0141)}
.nodeset v(xdut.x12.xtcell.za)={1.15814 + (vdd - 1.8) * (vdd < 1.8 ? -0.8453 : -1.0185)}
.nodeset v(xdut.x12.xtcell.zb)={1.15814 + (vdd - 1.8) * (vdd < 1.8 ? -0.8453 : -1.0185)}
.nodeset v(xdut.x21.cm)={0.86485 + (vdd - 1.8) * (vdd < 1.8 ? 0.0038 : -0.0067)}
.nodeset v(xdut.x21.kd1)={0.62569 + (vdd - 1.8) * (vdd < 1.8 ? 1.0226 : 1.2097)}
.nodeset v(xdut.x21.kd2)={0.61283 + (vdd - 1.8) * (vdd < 1.8 ? 1.0242 : 1.1974)}
.nodeset v(xdut.x21.kt)={0.21910 + (vdd - 1.8) * (vdd < 1.8 ? 0.2668 : 0.2836)}
.nodeset v(xdut.x21.ld1)={0.69804 + (vdd - 1.8) * (vdd < 1.8 ? -0.1581 : -0.1918)}
.nodeset v(xdut.x21.ld2)={0.68777 + (vdd - 1.8) * (vdd < 1.8 ? -0.1511 : -0.1973)}
.nodeset v(xdut.x21.lt)={1.28483 + (vdd - 1.8) * (vdd < 1.8 ? -0.8911 : -1.0711)}
.nodeset v(xdut.x21.qa)={0.05579 + (vdd - 1.8) * (vdd < 1.8 ? -0.0056 : 0.0051)}
.nodeset v(xdut.x21.qd)={1.68624 + (vdd - 1.8) * (vdd < 1.8 ? 0.9800 : 0.9715)}
.nodeset v(xdut.x21.trim)={0.62384 + (vdd - 1.8) * (vdd < 1.8 ? 1.1922 : 1.4169)}
.nodeset v(xdut.x21.gates)={0.62384 + (vdd - 1.8) * (vdd < 1.8 ? 1.1922 : 1.4169)}
.nodeset v(xdut.x21.xcmfb.sb)={1.29749 + (vdd - 1.8) * (vdd < 1.8 ? 1.9291 : 2.1026)}
.nodeset v(xdut.x21.xcmfb.sd)={1.35933 + (vdd - 1.8) * (vdd < 1.8 ? 1.9425 : 2.1197)}
.nodeset v(xdut.x21.xcmfb.tail)={0.34978 + (vdd - 1.8) * (vdd < 1.8 ? 0.2403 : 0.3098)}
.nodeset v(xdut.x21.xcmfb.tc)={1.55901 + (vdd - 1.8) * (vdd < 1.8 ? 1.1337 : 1.1596)}
.nodeset v(xdut.x21.xcmfb.tg)={0.68527 + (vdd - 1.8) * (vdd < 1.8 ? -0.1987 : -0.2544)}
.nodeset v(xdut.x21.xtcell.ca)={1.57392 + (vdd - 1.8) * (vdd < 1.8 ? 1.1401 : 1.1577)}
.nodeset v(xdut.x21.xtcell.cb)={1.57392 + (vdd - 1.8) * (vdd < 1.8 ? 1.1401 : 1.1577)}
.nodeset v(xdut.x21.xtcell.ga)={0.86799 + (vdd - 1.8) * (vdd < 1.8 ? 0.0018 : -0.0013)}
.nodeset v(xdut.x21.xtcell.gb)={0.86799 + (vdd - 1.8) * (vdd < 1.8 ? 0.0018 : -0.0013)}
.nodeset v(xdut.x21.xtcell.xa)={0.23733 + (vdd - 1.8) * (vdd < 1.8 ? 0.2195 : 0.2660)}
.nodeset v(xdut.x21.xtcell.xb)={0.23733 + (vdd - 1.8) * (vdd < 1.8 ? 0.2195 : 0.2660)}
.nodeset v(xdut.x21.xtcell.ya)={0.74130 + (vdd - 1.8) * (vdd < 1.8 ? 0.0305 : 0.0159)}
.nodeset v(xdut.x21.xtcell.yb)={0.74130 + (vdd - 1.8) * (vdd < 1.8 ? 0.0305 : 0.0159)}
.nodeset v(xdut.x21.xtcell.za)={1.15912 + (vdd - 1.8) * (vdd < 1.8 ? -0.8458 : -1.0171)}
.nodeset v(xdut.x21.xtcell.zb)={1.15912 + (vdd - 1.8) * (vdd < 1.8 ? -0.8458 : -1.0171)}
.nodeset v(xdut.x23.cm)={0.86699 + (vdd - 1.8) * (vdd < 1.8 ? 0.0027 : -0.0041)}
.nodeset v(xdut.x23.kd1)={0.62427 + (vdd - 1.8) * (vdd < 1.8 ? 1.0231 : 1.2075)}
.nodeset v(xdut.x23.kd2)={0.61411 + (vdd - 1.8) * (vdd < 1.8 ? 1.0240 : 1.1994)}
.nodeset v(xdut.x23.kt)={0.21996 + (vdd - 1.8) * (vdd < 1.8 ? 0.2665 : 0.2847)}
.nodeset v(xdut.x23.ld1)={0.69700 + (vdd - 1.8) * (vdd < 1.8 ? -0.1571 : -0.1929)}
.nodeset v(xdut.x23.ld2)={0.68889 + (vdd - 1.8) * (vdd < 1.8 ? -0.1519 : -0.1961)}
.nodeset v(xdut.x23.lt)={1.28589 + (vdd - 1.8) * (vdd < 1.8 ? -0.8915 : -1.0699)}
.nodeset v(xdut.x23.qa)={0.05697 + (vdd - 1.8) * (vdd < 1.8 ? -0.0060 : 0.0069)}
.nodeset v(xdut.x23.qd)={1.68848 + (vdd - 1.8) * (vdd < 1.8 ? 0.9789 : 0.9744)}
.nodeset v(xdut.x23.trim)={0.63531 + (vdd - 1.8) * (vdd < 1.8 ? 1.1859 : 1.4230)}
.nodeset v(xdut.x23.gates)={0.63531 + (vdd - 1.8) * (vdd < 1.8 ? 1.1859 : 1.4230)}
.nodeset v(xdut.x23.xcmfb.sb)={1.29930 + (vdd - 1.8) * (vdd < 1.8 ? 1.9290 : 2.1044)}
.nodeset v(xdut.x23.xcmfb.sd)={1.35288 + (vdd - 1.8) * (vdd < 1.8 ? 1.9440 : 2.1172)}
.nodeset v(xdut.x23.xcmfb.tail)={0.35059 + (vdd - 1.8) * (vdd < 1.8 ? 0.2399 : 0.3108)}
.nodeset v(xdut.x23.xcmfb.tc)={1.55901 + (vdd - 1.8) * (vdd < 1.8 ? 1.1337 : 1.1596)}
.nodeset v(xdut.x23.xcmfb.tg)={0.68527 + (vdd - 1.8) * (vdd < 1.8 ? -0.1987 : -0.2544)}
.nodeset v(xdut.x23.xtcell.ca)={1.57233 + (vdd - 1.8) * (vdd < 1.8 ? 1.1408 : 1.1571)}
.nodeset v(xdut.x23.xtcell.cb)={1.57233 + (vdd - 1.8) * (vdd < 1.8 ? 1.1408 : 1.1571)}
.nodeset v(xdut.x23.xtcell.ga)={0.86799 + (vdd - 1.8) * (vdd < 1.8 ? 0.0018 : -0.0013)}
.nodeset v(xdut.x23.xtcell.gb)={0.86799 + (vdd - 1.8) * (vdd < 1.8 ? 0.0018 : -0.0013)}
.nodeset v(xdut.x23.xtcell.xa)={0.23733 + (vdd - 1.8) * (vdd < 1.8 ? 0.2195 : 0.2660)}
.nodeset v(xdut.x23.xtcell.xb)={0.23733 + (vdd - 1.8) * (vdd < 1.8 ? 0.2195 : 0.2660)}
.nodeset v(xdut.x23.xtcell.ya)={0.74131 + (vdd - 1.8) * (vdd < 1.8 ? 0.0305 : 0.0159)}
.nodeset v(xdut.x23.xtcell.yb)={0.74131 + (vdd - 1.8) * (vdd < 1.8 ? 0.0305 : 0.0159)}
.nodeset v(xdut.x23.xtcell.za)={1.15912 + (vdd - 1.8) * (vdd < 1.8 ? -0.8458 : -1.0171)}
.nodeset v(xdut.x23.xtcell.zb)={1.15912 + (vdd - 1.8) * (vdd < 1.8 ? -0.8458 : -1.0171)}
.nodeset v(xdut.x32.cm)={0.86799 + (vdd - 1.8) * (vdd < 1.8 ? 0.0018 : -0.0013)}
.nodeset v(xdut.x32.kd1)={0.62360 + (vdd - 1.8) * (vdd < 1.8 ? 1.0236 : 1.2054)}
.nodeset v(xdut.x32.kd2)={0.61472 + (vdd - 1.8) * (vdd < 1.8 ? 1.0237 : 1.2013)}
.nodeset v(xdut.x32.kt)={0.22037 + (vdd - 1.8) * (vdd < 1.8 ? 0.2662 : 0.2858)}
.nodeset v(xdut.x32.ld1)={0.69651 + (vdd - 1.8) * (vdd < 1.8 ? -0.1565 : -0.1942)}
.nodeset v(xdut.x32.ld2)={0.68941 + (vdd - 1.8) * (vdd < 1.8 ? -0.1525 : -0.1946)}
.nodeset v(xdut.x32.lt)={1.28640 + (vdd - 1.8) * (vdd < 1.8 ? -0.8920 : -1.0685)}
.nodeset v(xdut.x32.qa)={0.05754 + (vdd - 1.8) * (vdd < 1.8 ? -0.0064 : 0.0087)}
.nodeset v(xdut.x32.qd)={1.68952 + (vdd - 1.8) * (vdd < 1.8 ? 0.9781 : 0.9773)}
.nodeset v(xdut.x32.trim)={0.64088 + (vdd - 1.8) * (vdd < 1.8 ? 1.1810 : 1.4349)}
.nodeset v(xdut.x32.gates)={0.64088 + (vdd - 1.8) * (vdd < 1.8 ? 1.1810 : 1.4349)}
.nodeset v(xdut.x32.xcmfb.sb)={1.30017 + (vdd - 1.8) * (vdd < 1.8 ? 1.9286 : 2.1066)}
.nodeset v(xdut.x32.xcmfb.sd)={1.34997 + (vdd - 1.8) * (vdd < 1.8 ? 1.9455 : 2.1119)}
.nodeset v(xdut.x32.xcmfb.tail)={0.35098 + (vdd - 1.8) * (vdd < 1.8 ? 0.2396 : 0.3119)}
.nodeset v(xdut.x32.xcmfb.tc)={1.55901 + (vdd - 1.8) * (vdd < 1.8 ? 1.1337 : 1.1596)}
.nodeset v(xdut.x32.xcmfb.tg)={0.68527 + (vdd - 1.8) * (vdd < 1.8 ? -0.1987 : -0.2544)}
.nodeset v(xdut.x32.xtcell.ca)={1.57157 + (vdd - 1.8) * (vdd < 1.8 ? 1.1414 : 1.1557)}
.nodeset v(xdut.x32.xtcell.cb)={1.57157 + (vdd - 1.8) * (vdd < 1.8 ? 1.1414 : 1.1557)}
.nodeset v(xdut.x32.xtcell.ga)={0.86699 + (vdd - 1.8) * (vdd < 1.8 ? 0.0027 : -0.0041)}
.nodeset v(xdut.x32.xtcell.gb)={0.86699 + (vdd - 1.8) * (vdd < 1.8 ? 0.0027 : -0.0041)}
.nodeset v(xdut.x32.xtcell.xa)={0.23694 + (vdd - 1.8) * (vdd < 1.8 ? 0.2198 : 0.2650)}
.nodeset v(xdut.x32.xtcell.xb)={0.23694 + (vdd - 1.8) * (vdd < 1.8 ? 0.2198 : 0.2650)}
.nodeset v(xdut.x32.xtcell.ya)={0.74091 + (vdd - 1.8) * (vdd < 1.8 ? 0.0308 : 0.0149)}
.nodeset v(xdut.x32.xtcell.yb)={0.74091 + (vdd - 1.8) * (vdd < 1.8 ? 0.0308 : 0.0149)}
.nodeset v(xdut.x32.xtcell.za)={1.15881 + (vdd - 1.8) * (vdd < 1.8 ? -0.8456 : -1.0179)}
.nodeset v(xdut.x32.xtcell.zb)={1.15881 + (vdd - 1.8) * (vdd < 1.8 ? -0.8456 : -1.0179)}
.nodeset v(xdut.xbias.bq)={0.70436 + (vdd - 1.8) * (vdd < 1.8 ? 1.0808 : 1.2952)}
.nodeset v(xdut.xbias.rd)={1.15079 + (vdd - 1.8) * (vdd < 1.8 ? 1.0288 : 1.2221)}
.nodeset v(xdut.xbias.xrep.blf)={0.52452 + (vdd - 1.8) * (vdd < 1.8 ? 1.0992 : 1.2969)}
.nodeset v(xdut.xbias.xrep.rc)={1.57978 + (vdd - 1.8) * (vdd < 1.8 ? 1.1473 : 1.1737)}
.nodeset v(xdut.xbias.xrep.rx)={0.24083 + (vdd - 1.8) * (vdd < 1.8 ? 0.2214 : 0.2685)}
.nodeset v(xdut.xbias.xrep.ry)={0.74483 + (vdd - 1.8) * (vdd < 1.8 ? 0.0324 : 0.0184)}
.nodeset v(xdut.xbias.xrep.rz)={1.16187 + (vdd - 1.8) * (vdd < 1.8 ? -0.8443 : -1.0152)}
.nodeset v(xdut.xgina.cm)={0.86485 + (vdd - 1.8) * (vdd < 1.8 ? 0.0038 : -0.0067)}
.nodeset v(xdut.xgina.kd1)={0.62569 + (vdd - 1.8) * (vdd < 1.8 ? 1.0226 : 1.2097)}
.nodeset v(xdut.xgina.kd2)={0.61283 + (vdd - 1.8) * (vdd < 1.8 ? 1.0242 : 1.1974)}
.nodeset v(xdut.xgina.kt)={0.21910 + (vdd - 1.8) * (vdd < 1.8 ? 0.2668 : 0.2836)}
.nodeset v(xdut.xgina.ld1)={0.69804 + (vdd - 1.8) * (vdd < 1.8 ? -0.1581 : -0.1918)}
.nodeset v(xdut.xgina.ld2)={0.68777 + (vdd - 1.8) * (vdd < 1.8 ? -0.1511 : -0.1973)}
.nodeset v(xdut.xgina.lt)={1.28483 + (vdd - 1.8) * (vdd < 1.8 ? -0.8911 : -1.0711)}
.nodeset v(xdut.xgina.qa)={0.05579 + (vdd - 1.8) * (vdd < 1.8 ? -0.0056 : 0.0051)}
.nodeset v(xdut.xgina.qd)={1.68624 + (vdd - 1.8) * (vdd < 1.8 ? 0.9800 : 0.9715)}
.nodeset v(xdut.xgina.trim)={0.62384 + (vdd - 1.8) * (vdd < 1.8 ? 1.1922 : 1.4169)}
.nodeset v(xdut.xgina.gates)={0.62384 + (vdd - 1.8) * (vdd < 1.8 ? 1.1922 : 1.4169)}
.nodeset v(xdut.xgina.xcmfb.sb)={1.29749 + (vdd - 1.8) * (vdd < 1.8 ? 1.9291 : 2.1026)}
.nodeset v(xdut.xgina.xcmfb.sd)={1.35933 + (vdd - 1.8) * (vdd < 1.8 ? 1.9425 : 2.1197)}
.nodeset v(xdut.xgina.xcmfb.tail)={0.34978 + (vdd - 1.8) * (vdd < 1.8 ? 0.2403 : 0.3098)}
.nodeset v(xdut.xgina.xcmfb.tc)={1.55901 + (vdd - 1.8) * (vdd < 1.8 ? 1.1337 : 1.1596)}
.nodeset v(xdut.xgina.xcmfb.tg)={0.68527 + (vdd - 1.8) * (vdd < 1.8 ? -0.1987 : -0.2544)}
.nodeset v(xdut.xgina.xtcell.ca)={1.57392 + (vdd - 1.8) * (vdd < 1.8 ? 1.1401 : 1.1577)}
.nodeset v(xdut.xgina.xtcell.cb)={1.57392 + (vdd - 1.8) * (vdd < 1.8 ? 1.1401 : 1.1577)}
.nodeset v(xdut.xgina.xtcell.ga)={0.87500 + (vdd - 1.8) * (vdd < 1.8 ? -0.0000 : 0.0000)}
.nodeset v(xdut.xgina.xtcell.gb)={0.87500 + (vdd - 1.8) * (vdd < 1.8 ? -0.0000 : 0.0000)}
.nodeset v(xdut.xgina.xtcell.xa)={0.24010 + (vdd - 1.8) * (vdd < 1.8 ? 0.2189 : 0.2661)}
.nodeset v(xdut.xgina.xtcell.xb)={0.24010 + (vdd - 1.8) * (vdd < 1.8 ? 0.2189 : 0.2661)}
.nodeset v(xdut.xgina.xtcell.ya)={0.74409 + (vdd - 1.8) * (vdd < 1.8 ? 0.0300 : 0.0160)}
.nodeset v(xdut.xgina.xtcell.yb)={0.74409 + (vdd - 1.8) * (vdd < 1.8 ? 0.0300 : 0.0160)}
.nodeset v(xdut.xgina.xtcell.za)={1.16129 + (vdd - 1.8) * (vdd < 1.8 ? -0.8460 : -1.0169)}
.nodeset v(xdut.xgina.xtcell.zb)={1.16129 + (vdd - 1.8) * (vdd < 1.8 ? -0.8460 : -1.0169)}
.nodeset v(xdut.xginb.cm)={0.86485 + (vdd - 1.8) * (vdd < 1.8 ? 0.0038 : -0.0067)}
.nodeset v(xdut.xginb.kd1)={0.62569 + (vdd - 1.8) * (vdd < 1.8 ? 1.0226 : 1.2097)}
.nodeset v(xdut.xginb.kd2)={0.61283 + (vdd - 1.8) * (vdd < 1.8 ? 1.0242 : 1.1974)}
.nodeset v(xdut.xginb.kt)={0.21910 + (vdd - 1.8) * (vdd < 1.8 ? 0.2668 : 0.2836)}
.nodeset v(xdut.xginb.ld1)={0.69804 + (vdd - 1.8) * (vdd < 1.8 ? -0.1581 : -0.1918)}
.nodeset v(xdut.xginb.ld2)={0.68777 + (vdd - 1.8) * (vdd < 1.8 ? -0.1511 : -0.1973)}
.nodeset v(xdut.xginb.lt)={1.28483 + (vdd - 1.8) * (vdd < 1.8 ? -0.8911 : -1.0711)}
.nodeset v(xdut.xginb.qa)={0.05579 + (vdd - 1.8) * (vdd < 1.8 ? -0.0056 : 0.0051)}
.nodeset v(xdut.xginb.qd)={1.68624 + (vdd - 1.8) * (vdd < 1.8 ? 0.9800 : 0.9715)}
.nodeset v(xdut.xginb.trim)={0.62384 + (vdd - 1.8) * (vdd < 1.8 ? 1.1922 : 1.4169)}
.nodeset v(xdut.xginb.gates)={0.62384 + (vdd - 1.8) * (vdd < 1.8 ? 1.1922 : 1.4169)}
.nodeset v(xdut.xginb.xcmfb.sb)={1.29749 + (vdd - 1.8) * (vdd < 1.8 ? 1.9291 : 2.1026)}
.nodeset v(xdut.xginb.xcmfb.sd)={1.35933 + (vdd - 1.8) * (vdd < 1.8 ? 1.9425 : 2.1197)}
.nodeset v(xdut.xginb.xcmfb.tail)={0.34978 + (vdd - 1.8) * (vdd < 1.8 ? 0.2403 : 0.3098)}
.nodeset v(xdut.xginb.xcmfb.tc)={1.55901 + (vdd - 1.8) * (vdd < 1.8 ? 1.1337 : 1.1596)}
.nodeset v(xdut.xginb.xcmfb.tg)={0.68527 + (vdd - 1.8) * (vdd < 1.8 ? -0.1987 : -0.2544)}
.nodeset v(xdut.xginb.xtcell.ca)={1.57392 + (vdd - 1.8) * (vdd < 1.8 ? 1.1401 : 1.1577)}
.nodeset v(xdut.xginb.xtcell.cb)={1.57392 + (vdd - 1.8) * (vdd < 1.8 ? 1.1401 : 1.1577)}
.nodeset v(xdut.xginb.xtcell.ga)={0.87500 + (vdd - 1.8) * (vdd < 1.8 ? -0.0000 : 0.0000)}
.nodeset v(xdut.xginb.xtcell.gb)={0.87500 + (vdd - 1.8) * (vdd < 1.8 ? -0.0000 : 0.0000)}
.nodeset v(xdut.xginb.xtcell.xa)={0.24010 + (vdd - 1.8) * (vdd < 1.8 ? 0.2189 : 0.2661)}
.nodeset v(xdut.xginb.xtcell.xb)={0.24010 + (vdd - 1.8) * (vdd < 1.8 ? 0.2189 : 0.2661)}
.nodeset v(xdut.xginb.xtcell.ya)={0.74409 + (vdd - 1.8) * (vdd < 1.8 ? 0.0300 : 0.0160)}
.nodeset v(xdut.xginb.xtcell.yb)={0.74409 + (vdd - 1.8) * (vdd < 1.8 ? 0.0300 : 0.0160)}
.nodeset v(xdut.xginb.xtcell.za)={1.16129 + (vdd - 1.8) * (vdd < 1.8 ? -0.8460 : -1.0169)}
.nodeset v(xdut.xginb.xtcell.zb)={1.16129 + (vdd - 1.8) * (vdd < 1.8 ? -0.8460 : -1.0169)}
.nodeset v(xdut.xgl.cm)={0.86699 + (vdd - 1.8) * (vdd < 1.8 ? 0.0027 : -0.0041)}
.nodeset v(xdut.xgl.kd1)={0.62427 + (vdd - 1.8) * (vdd < 1.8 ? 1.0231 : 1.2075)}
.nodeset v(xdut.xgl.kd2)={0.61411 + (vdd - 1.8) * (vdd < 1.8 ? 1.0240 : 1.1994)}
.nodeset v(xdut.xgl.kt)={0.21996 + (vdd - 1.8) * (vdd < 1.8 ? 0.2665 : 0.2847)}
.nodeset v(xdut.xgl.ld1)={0.69700 + (vdd - 1.8) * (vdd < 1.8 ? -0.1571 : -0.1929)}
.nodeset v(xdut.xgl.ld2)={0.68889 + (vdd - 1.8) * (vdd < 1.8 ? -0.1519 : -0.1961)}
.nodeset v(xdut.xgl.lt)={1.28589 + (vdd - 1.8) * (vdd < 1.8 ? -0.8915 : -1.0699)}
.nodeset v(xdut.xgl.qa)={0.05697 + (vdd - 1.8) * (vdd < 1.8 ? -0.0060 : 0.0069)}
.nodeset v(xdut.xgl.qd)={1.68848 + (vdd - 1.8) * (vdd < 1.8 ? 0.9789 : 0.9744)}
.nodeset v(xdut.xgl.trim)={0.63531 + (vdd - 1.8) * (vdd < 1.8 ? 1.1859 : 1.4230)}
.nodeset v(xdut.xgl.gates)={0.63531 + (vdd - 1.8) * (vdd < 1.8 ? 1.1859 : 1.4230)}
.nodeset v(xdut.xgl.xcmfb.sb)={1.29930 + (vdd - 1.8) * (vdd < 1.8 ? 1.9290 : 2.1044)}
.nodeset v(xdut.xgl.xcmfb.sd)={1.35288 + (vdd - 1.8) * (vdd < 1.8 ? 1.9440 : 2.1172)}
.nodeset v(xdut.xgl.xcmfb.tail)={0.35059 + (vdd - 1.8) * (vdd < 1.8 ? 0.2399 : 0.3108)}
.nodeset v(xdut.xgl.xcmfb.tc)={1.55901 + (vdd - 1.8) * (vdd < 1.8 ? 1.1337 : 1.1596)}
.nodeset v(xdut.xgl.xcmfb.tg)={0.68527 + (vdd - 1.8) * (vdd < 1.8 ? -0.1987 : -0.2544)}
.nodeset v(xdut.xgl.xtcell.ca)={1.57233 + (vdd - 1.8) * (vdd < 1.8 ? 1.1408 : 1.1571)}
.nodeset v(xdut.xgl.xtcell.cb)={1.57233 + (vdd - 1.8) * (vdd < 1.8 ? 1.1408 : 1.1571)}
.nodeset v(xdut.xgl.xtcell.ga)={0.86699 + (vdd - 1.8) * (vdd < 1.8 ? 0.0027 : -0.0041)}
.nodeset v(xdut.xgl.xtcell.gb)={0.86699 + (vdd - 1.8) * (vdd < 1.8 ? 0.0027 : -0.0041)}
.nodeset v(xdut.xgl.xtcell.xa)={0.23693 + (vdd - 1.8) * (vdd < 1.8 ? 0.2198 : 0.2650)}
.nodeset v(xdut.xgl.xtcell.xb)={0.23693 + (vdd - 1.8) * (vdd < 1.8 ? 0.2198 : 0.2650)}
.nodeset v(xdut.xgl.xtcell.ya)={0.74091 + (vdd - 1.8) * (vdd < 1.8 ? 0.0308 : 0.0149)}
.nodeset v(xdut.xgl.xtcell.yb)={0.74091 + (vdd - 1.8) * (vdd < 1.8 ? 0.0308 : 0.0149)}
.nodeset v(xdut.xgl.xtcell.za)={1.15881 + (vdd - 1.8) * (vdd < 1.8 ? -0.8456 : -1.0179)}
.nodeset v(xdut.xgl.xtcell.zb)={1.15881 + (vdd - 1.8) * (vdd < 1.8 ? -0.8456 : -1.0179)}
.nodeset v(xdut.xgs.cm)={0.86485 + (vdd - 1.8) * (vdd < 1.8 ? 0.0038 : -0.0067)}
.nodeset v(xdut.xgs.kd1)={0.62569 + (vdd - 1.8) * (vdd < 1.8 ? 1.0226 : 1.2097)}
.nodeset v(xdut.xgs.kd2)={0.61283 + (vdd - 1.8) * (vdd < 1.8 ? 1.0242 : 1.1974)}
.nodeset v(xdut.xgs.kt)={0.21910 + (vdd - 1.8) * (vdd < 1.8 ? 0.2668 : 0.2836)}
.nodeset v(xdut.xgs.ld1)={0.69804 + (vdd - 1.8) * (vdd < 1.8 ? -0.1581 : -0.1918)}
.nodeset v(xdut.xgs.ld2)={0.68777 + (vdd - 1.8) * (vdd < 1.8 ? -0.1511 : -0.1973)}
.nodeset v(xdut.xgs.lt)={1.28483 + (vdd - 1.8) * (vdd < 1.8 ? -0.8911 : -1.0711)}
.nodeset v(xdut.xgs.qa)={0.05579 + (vdd - 1.8) * (vdd < 1.8 ? -0.0056 : 0.0051)}
.nodeset v(xdut.xgs.qd)={1.68624 + (vdd - 1.8) * (vdd < 1.8 ? 0.9800 : 0.9715)}
.nodeset v(xdut.xgs.trim)={0.62384 + (vdd - 1.8) * (vdd < 1.8 ? 1.1922 : 1.4169)}
.nodeset v(xdut.xgs.gates)={0.62384 + (vdd - 1.8) * (vdd < 1.8 ? 1.1922 : 1.4169)}
.nodeset v(xdut.xgs.xcmfb.sb)={1.29749 + (vdd - 1.8) * (vdd < 1.8 ? 1.9291 : 2.1026)}
.nodeset v(xdut.xgs.xcmfb.sd)={1.35933 + (vdd - 1.8) * (vdd < 1.8 ? 1.9425 : 2.1197)}
.nodeset v(xdut.xgs.xcmfb.tail)={0.34978 + (vdd - 1.8) * (vdd < 1.8 ? 0.2403 : 0.3098)}
.nodeset v(xdut.xgs.xcmfb.tc)={1.55901 + (vdd - 1.8) * (vdd < 1.8 ? 1.1337 : 1.1596)}
.nodeset v(xdut.xgs.xcmfb.tg)={0.68527 + (vdd - 1.8) * (vdd < 1.8 ? -0.1987 : -0.2544)}
.nodeset v(xdut.xgs.xtcell.ca)={1.57392 + (vdd - 1.8) * (vdd < 1.8 ? 1.1401 : 1.1577)}
.nodeset v(xdut.xgs.xtcell.cb)={1.57392 + (vdd - 1.8) * (vdd < 1.8 ? 1.1401 : 1.1577)}
.nodeset v(xdut.xgs.xtcell.ga)={0.86485 + (vdd - 1.8) * (vdd < 1.8 ? 0.0038 : -0.0067)}
.nodeset v(xdut.xgs.xtcell.gb)={0.86485 + (vdd - 1.8) * (vdd < 1.8 ? 0.0038 : -0.0067)}
.nodeset v(xdut.xgs.xtcell.xa)={0.23609 + (vdd - 1.8) * (vdd < 1.8 ? 0.2201 : 0.2642)}
.nodeset v(xdut.xgs.xtcell.xb)={0.23609 + (vdd - 1.8) * (vdd < 1.8 ? 0.2201 : 0.2642)}
.nodeset v(xdut.xgs.xtcell.ya)={0.74005 + (vdd - 1.8) * (vdd < 1.8 ? 0.0311 : 0.0141)}
.nodeset v(xdut.xgs.xtcell.yb)={0.74005 + (vdd - 1.8) * (vdd < 1.8 ? 0.0311 : 0.0141)}
.nodeset v(xdut.xgs.xtcell.za)={1.15813 + (vdd - 1.8) * (vdd < 1.8 ? -0.8453 : -1.0185)}
.nodeset v(xdut.xgs.xtcell.zb)={1.15813 + (vdd - 1.8) * (vdd < 1.8 ? -0.8453 : -1.0185)}
.nodeset v(xdut.xvcbuf.cz)={0.63544 + (vdd - 1.8) * (vdd < 1.8 ? -0.1364 : -0.1780)}
.nodeset v(xdut.xvcbuf.d1)={1.51142 + (vdd - 1.8) * (vdd < 1.8 ? 1.1873 : 1.2199)}
.nodeset v(xdut.xvcbuf.d2)={1.51154 + (vdd - 1.8) * (vdd < 1.8 ? 1.1874 : 1.2200)}
.nodeset v(xdut.xvcbuf.n1)={0.62884 + (vdd - 1.8) * (vdd < 1.8 ? -0.1386 : -0.1905)}
.nodeset v(xdut.xvcbuf.o1)={0.63544 + (vdd - 1.8) * (vdd < 1.8 ? -0.1364 : -0.1780)}
.nodeset v(xdut.xvcbuf.pb)={0.72616 + (vdd - 1.8) * (vdd < 1.8 ? 1.0271 : 1.2233)}
.nodeset v(xdut.xvcbuf.pc)={0.95659 + (vdd - 1.8) * (vdd < 1.8 ? 2.1004 : 2.3130)}
.nodeset v(xdut.xvcbuf.rc)={1.52031 + (vdd - 1.8) * (vdd < 1.8 ? 1.2238 : 1.2584)}
.nodeset v(xdut.xvcbuf.tail)={0.65148 + (vdd - 1.8) * (vdd < 1.8 ? 0.2757 : 0.3541)}
.nodeset v(xdut.xvcbufi.cz)={0.63544 + (vdd - 1.8) * (vdd < 1.8 ? -0.1364 : -0.1780)}
.nodeset v(xdut.xvcbufi.d1)={1.51481 + (vdd - 1.8) * (vdd < 1.8 ? 1.1783 : 1.2098)}
.nodeset v(xdut.xvcbufi.d2)={1.51486 + (vdd - 1.8) * (vdd < 1.8 ? 1.1786 : 1.2102)}
.nodeset v(xdut.xvcbufi.ib)={0.67515 + (vdd - 1.8) * (vdd < 1.8 ? -0.1524 : -0.1899)}
.nodeset v(xdut.xvcbufi.n1)={0.63238 + (vdd - 1.8) * (vdd < 1.8 ? -0.1500 : -0.2011)}
.nodeset v(xdut.xvcbufi.o1)={0.63544 + (vdd - 1.8) * (vdd < 1.8 ? -0.1364 : -0.1780)}
.nodeset v(xdut.xvcbufi.pb)={0.72616 + (vdd - 1.8) * (vdd < 1.8 ? 1.0271 : 1.2233)}
.nodeset v(xdut.xvcbufi.pc)={0.95659 + (vdd - 1.8) * (vdd < 1.8 ? 2.1004 : 2.3130)}
.nodeset v(xdut.xvcbufi.rc)={1.52031 + (vdd - 1.8) * (vdd < 1.8 ? 1.2238 : 1.2584)}
.nodeset v(xdut.xvcbufi.tail)={0.65159 + (vdd - 1.8) * (vdd < 1.8 ? 0.2753 : 0.3537)}
.nodeset v(xdut.xvcbufi.tl1)={0.77698 + (vdd - 1.8) * (vdd < 1.8 ? 0.2795 : 0.3571)}
.nodeset v(xdut.xvcbufi.tl2)={0.77698 + (vdd - 1.8) * (vdd < 1.8 ? 0.2795 : 0.3571)}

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
xmkt    kt    bn    vss   vss   sky130_fd_pr__nfet_01v8     w=4   l=2    nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58
xmk1    kd1   cm    kt    vss   sky130_fd_pr__nfet_01v8_lvt w=1   l=1    nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmk2    kd2   vcm   kt    vss   sky130_fd_pr__nfet_01v8_lvt w=1   l=1    nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmkd1   kd1   kd1   vdd   vdd   sky130_fd_pr__pfet_01v8     w=4   l=2    nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58
xmkd2   kd2   kd2   vdd   vdd   sky130_fd_pr__pfet_01v8     w=4   l=2    nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58
xmkc1   qa    kd1   vdd   vdd   sky130_fd_pr__pfet_01v8     w=4   l=2    nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58
xmkr1   qa    bn    vss   vss   sky130_fd_pr__nfet_01v8     w=3.2 l=2    nf=1  ad=0.928 as=0.928 pd=6.98  ps=6.98
xmkq    qa    qa    vss   vss   sky130_fd_pr__nfet_01v8     w=0.5 l=0.5  nf=1  ad=0.145 as=0.145 pd=1.58  ps=1.58
xmdnp   outp  qa    vss   vss   sky130_fd_pr__nfet_01v8     w=25  l=0.5  nf=5  ad=4.35  as=4.35  pd=31.74 ps=31.74
xmdnn   outn  qa    vss   vss   sky130_fd_pr__nfet_01v8     w=25  l=0.5  nf=5  ad=4.35  as=4.35  pd=31.74 ps=31.74
xmlt    lt    bp    vdd   vdd   sky130_fd_pr__pfet_01v8     w=9   l=2    nf=1  ad=2.61  as=2.61  pd=18.58 ps=18.58
xml1    ld1   cm    lt    lt    sky130_fd_pr__pfet_01v8_lvt w=16  l=0.5  nf=4  ad=2.9   as=2.9   pd=21.45 ps=21.45
xml2    ld2   vcm   lt    lt    sky130_fd_pr__pfet_01v8_lvt w=16  l=0.5  nf=4  ad=2.9   as=2.9   pd=21.45 ps=21.45
xmld1   ld1   ld1   vss   vss   sky130_fd_pr__nfet_01v8     w=4   l=2    nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58
xmld2   ld2   ld2   vss   vss   sky130_fd_pr__nfet_01v8     w=4   l=2    nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58
xmlc1   qd    ld1   vss   vss   sky130_fd_pr__nfet_01v8     w=4   l=2    nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58
xmlr1   qd    bp    vdd   vdd   sky130_fd_pr__pfet_01v8     w=7.2 l=2    nf=1  ad=2.088 as=2.088 pd=14.98 ps=14.98
xmlq    qd    qd    vdd   vdd   sky130_fd_pr__pfet_01v8     w=2   l=0.5  nf=1  ad=0.58  as=0.58  pd=4.58  ps=4.58
xmupp   outp  qd    vdd   vdd   sky130_fd_pr__pfet_01v8     w=60  l=0.5  nf=30 ad=8.99  as=8.99  pd=70.99 ps=70.99
xmupn   outn  qd    vdd   vdd   sky130_fd_pr__pfet_01v8     w=60  l=0.5  nf=30 ad=8.99  as=8.99  pd=70.99 ps=70.99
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
x21 n2p n2n n1n n1p vcb vcm bn bp bl bc vdd vss gm_core_open
x23 n2p n2n outp outn vcb vcm bn bp bl bc vdd vss gm_core_open
x32 outp outn n2n n2p vcb vcm bn bp bl bc vdd vss gm_core_open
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
