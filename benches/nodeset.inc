* ----------------------------------------------------------------------------
* nodeset.inc  operating-point guesses of the filter
* ----------------------------------------------------------------------------
* Written on 2026-12-24 by design/nodeset.py (make nodeset) from the operating point
* of design/opdump.sp at tt, ss_cold, ss_hot, ff_cold, ff_hot; do not edit by hand. Each guess runs
* through the mean solution at 1.71, 1.8 and 1.89 V, so that Newton starts near
* the solution with every node common mode at vcm and needs no gmin stepping.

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
.nodeset v(xdut.x12.xcmfb_sb)={1.29781 + (vdd - 1.8) * (vdd < 1.8 ? 1.9046 : 2.0797)}
.nodeset v(xdut.x12.xcmfb_sd)={1.34967 + (vdd - 1.8) * (vdd < 1.8 ? 1.9309 : 2.0940)}
.nodeset v(xdut.x12.xcmfb_tail)={0.34992 + (vdd - 1.8) * (vdd < 1.8 ? 0.2290 : 0.2994)}
.nodeset v(xdut.x12.xcmfb_tc)={1.52757 + (vdd - 1.8) * (vdd < 1.8 ? 1.1303 : 1.1944)}
.nodeset v(xdut.x12.xcmfb_tg)={0.68650 + (vdd - 1.8) * (vdd < 1.8 ? -0.1785 : -0.2331)}
.nodeset v(xdut.x12.xtcell_ca)={1.54025 + (vdd - 1.8) * (vdd < 1.8 ? 1.1382 : 1.1894)}
.nodeset v(xdut.x12.xtcell_cb)={1.54025 + (vdd - 1.8) * (vdd < 1.8 ? 1.1382 : 1.1894)}
.nodeset v(xdut.x12.xtcell_ga)={0.86356 + (vdd - 1.8) * (vdd < 1.8 ? 0.0030 : -0.0095)}
.nodeset v(xdut.x12.xtcell_gb)={0.86356 + (vdd - 1.8) * (vdd < 1.8 ? 0.0030 : -0.0095)}
.nodeset v(xdut.x12.xtcell_xa)={0.23384 + (vdd - 1.8) * (vdd < 1.8 ? 0.1974 : 0.2398)}
.nodeset v(xdut.x12.xtcell_xb)={0.23384 + (vdd - 1.8) * (vdd < 1.8 ? 0.1974 : 0.2398)}
.nodeset v(xdut.x12.xtcell_ya)={0.73804 + (vdd - 1.8) * (vdd < 1.8 ? 0.0136 : -0.0050)}
.nodeset v(xdut.x12.xtcell_yb)={0.73804 + (vdd - 1.8) * (vdd < 1.8 ? 0.0136 : -0.0050)}
.nodeset v(xdut.x12.xtcell_za)={1.15700 + (vdd - 1.8) * (vdd < 1.8 ? -0.8497 : -1.0251)}
.nodeset v(xdut.x12.xtcell_zb)={1.15700 + (vdd - 1.8) * (vdd < 1.8 ? -0.8497 : -1.0251)}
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
.nodeset v(xdut.x21.xcmfb_sb)={1.29496 + (vdd - 1.8) * (vdd < 1.8 ? 1.9051 : 2.0750)}
.nodeset v(xdut.x21.xcmfb_sd)={1.35984 + (vdd - 1.8) * (vdd < 1.8 ? 1.9282 : 2.1042)}
.nodeset v(xdut.x21.xcmfb_tail)={0.34865 + (vdd - 1.8) * (vdd < 1.8 ? 0.2298 : 0.2972)}
.nodeset v(xdut.x21.xcmfb_tc)={1.52757 + (vdd - 1.8) * (vdd < 1.8 ? 1.1303 : 1.1944)}
.nodeset v(xdut.x21.xcmfb_tg)={0.68650 + (vdd - 1.8) * (vdd < 1.8 ? -0.1785 : -0.2331)}
.nodeset v(xdut.x21.xtcell_ca)={1.54288 + (vdd - 1.8) * (vdd < 1.8 ? 1.1368 : 1.1916)}
.nodeset v(xdut.x21.xtcell_cb)={1.54288 + (vdd - 1.8) * (vdd < 1.8 ? 1.1368 : 1.1916)}
.nodeset v(xdut.x21.xtcell_ga)={0.86692 + (vdd - 1.8) * (vdd < 1.8 ? 0.0008 : -0.0034)}
.nodeset v(xdut.x21.xtcell_gb)={0.86692 + (vdd - 1.8) * (vdd < 1.8 ? 0.0008 : -0.0034)}
.nodeset v(xdut.x21.xtcell_xa)={0.23518 + (vdd - 1.8) * (vdd < 1.8 ? 0.1967 : 0.2420)}
.nodeset v(xdut.x21.xtcell_xb)={0.23518 + (vdd - 1.8) * (vdd < 1.8 ? 0.1967 : 0.2420)}
.nodeset v(xdut.x21.xtcell_ya)={0.73941 + (vdd - 1.8) * (vdd < 1.8 ? 0.0130 : -0.0027)}
.nodeset v(xdut.x21.xtcell_yb)={0.73941 + (vdd - 1.8) * (vdd < 1.8 ? 0.0130 : -0.0027)}
.nodeset v(xdut.x21.xtcell_za)={1.15807 + (vdd - 1.8) * (vdd < 1.8 ? -0.8501 : -1.0232)}
.nodeset v(xdut.x21.xtcell_zb)={1.15807 + (vdd - 1.8) * (vdd < 1.8 ? -0.8501 : -1.0232)}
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
.nodeset v(xdut.x23.xcmfb_sb)={1.29693 + (vdd - 1.8) * (vdd < 1.8 ? 1.9050 : 2.0774)}
.nodeset v(xdut.x23.xcmfb_sd)={1.35264 + (vdd - 1.8) * (vdd < 1.8 ? 1.9293 : 2.0998)}
.nodeset v(xdut.x23.xcmfb_tail)={0.34953 + (vdd - 1.8) * (vdd < 1.8 ? 0.2294 : 0.2983)}
.nodeset v(xdut.x23.xcmfb_tc)={1.52757 + (vdd - 1.8) * (vdd < 1.8 ? 1.1303 : 1.1944)}
.nodeset v(xdut.x23.xcmfb_tg)={0.68650 + (vdd - 1.8) * (vdd < 1.8 ? -0.1785 : -0.2331)}
.nodeset v(xdut.x23.xtcell_ca)={1.54106 + (vdd - 1.8) * (vdd < 1.8 ? 1.1375 : 1.1909)}
.nodeset v(xdut.x23.xtcell_cb)={1.54106 + (vdd - 1.8) * (vdd < 1.8 ? 1.1375 : 1.1909)}
.nodeset v(xdut.x23.xtcell_ga)={0.86692 + (vdd - 1.8) * (vdd < 1.8 ? 0.0008 : -0.0034)}
.nodeset v(xdut.x23.xtcell_gb)={0.86692 + (vdd - 1.8) * (vdd < 1.8 ? 0.0008 : -0.0034)}
.nodeset v(xdut.x23.xtcell_xa)={0.23519 + (vdd - 1.8) * (vdd < 1.8 ? 0.1967 : 0.2420)}
.nodeset v(xdut.x23.xtcell_xb)={0.23519 + (vdd - 1.8) * (vdd < 1.8 ? 0.1967 : 0.2420)}
.nodeset v(xdut.x23.xtcell_ya)={0.73941 + (vdd - 1.8) * (vdd < 1.8 ? 0.0130 : -0.0027)}
.nodeset v(xdut.x23.xtcell_yb)={0.73941 + (vdd - 1.8) * (vdd < 1.8 ? 0.0130 : -0.0027)}
.nodeset v(xdut.x23.xtcell_za)={1.15808 + (vdd - 1.8) * (vdd < 1.8 ? -0.8501 : -1.0232)}
.nodeset v(xdut.x23.xtcell_zb)={1.15808 + (vdd - 1.8) * (vdd < 1.8 ? -0.8501 : -1.0232)}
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
.nodeset v(xdut.x32.xcmfb_sb)={1.29781 + (vdd - 1.8) * (vdd < 1.8 ? 1.9046 : 2.0797)}
.nodeset v(xdut.x32.xcmfb_sd)={1.34967 + (vdd - 1.8) * (vdd < 1.8 ? 1.9309 : 2.0940)}
.nodeset v(xdut.x32.xcmfb_tail)={0.34992 + (vdd - 1.8) * (vdd < 1.8 ? 0.2290 : 0.2994)}
.nodeset v(xdut.x32.xcmfb_tc)={1.52757 + (vdd - 1.8) * (vdd < 1.8 ? 1.1303 : 1.1944)}
.nodeset v(xdut.x32.xcmfb_tg)={0.68650 + (vdd - 1.8) * (vdd < 1.8 ? -0.1785 : -0.2331)}
.nodeset v(xdut.x32.xtcell_ca)={1.54025 + (vdd - 1.8) * (vdd < 1.8 ? 1.1382 : 1.1894)}
.nodeset v(xdut.x32.xtcell_cb)={1.54025 + (vdd - 1.8) * (vdd < 1.8 ? 1.1382 : 1.1894)}
.nodeset v(xdut.x32.xtcell_ga)={0.86590 + (vdd - 1.8) * (vdd < 1.8 ? 0.0018 : -0.0063)}
.nodeset v(xdut.x32.xtcell_gb)={0.86590 + (vdd - 1.8) * (vdd < 1.8 ? 0.0018 : -0.0063)}
.nodeset v(xdut.x32.xtcell_xa)={0.23478 + (vdd - 1.8) * (vdd < 1.8 ? 0.1971 : 0.2410)}
.nodeset v(xdut.x32.xtcell_xb)={0.23478 + (vdd - 1.8) * (vdd < 1.8 ? 0.1971 : 0.2410)}
.nodeset v(xdut.x32.xtcell_ya)={0.73900 + (vdd - 1.8) * (vdd < 1.8 ? 0.0133 : -0.0038)}
.nodeset v(xdut.x32.xtcell_yb)={0.73900 + (vdd - 1.8) * (vdd < 1.8 ? 0.0133 : -0.0038)}
.nodeset v(xdut.x32.xtcell_za)={1.15775 + (vdd - 1.8) * (vdd < 1.8 ? -0.8499 : -1.0241)}
.nodeset v(xdut.x32.xtcell_zb)={1.15775 + (vdd - 1.8) * (vdd < 1.8 ? -0.8499 : -1.0241)}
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
.nodeset v(xdut.xgina.xcmfb_sb)={1.29496 + (vdd - 1.8) * (vdd < 1.8 ? 1.9051 : 2.0750)}
.nodeset v(xdut.xgina.xcmfb_sd)={1.35984 + (vdd - 1.8) * (vdd < 1.8 ? 1.9282 : 2.1042)}
.nodeset v(xdut.xgina.xcmfb_tail)={0.34865 + (vdd - 1.8) * (vdd < 1.8 ? 0.2298 : 0.2972)}
.nodeset v(xdut.xgina.xcmfb_tc)={1.52757 + (vdd - 1.8) * (vdd < 1.8 ? 1.1303 : 1.1944)}
.nodeset v(xdut.xgina.xcmfb_tg)={0.68650 + (vdd - 1.8) * (vdd < 1.8 ? -0.1785 : -0.2331)}
.nodeset v(xdut.xgina.xtcell_ca)={1.54288 + (vdd - 1.8) * (vdd < 1.8 ? 1.1368 : 1.1916)}
.nodeset v(xdut.xgina.xtcell_cb)={1.54288 + (vdd - 1.8) * (vdd < 1.8 ? 1.1368 : 1.1916)}
.nodeset v(xdut.xgina.xtcell_ga)={0.87500 + (vdd - 1.8) * (vdd < 1.8 ? 0.0000 : -0.0000)}
.nodeset v(xdut.xgina.xtcell_gb)={0.87500 + (vdd - 1.8) * (vdd < 1.8 ? 0.0000 : -0.0000)}
.nodeset v(xdut.xgina.xtcell_xa)={0.23840 + (vdd - 1.8) * (vdd < 1.8 ? 0.1970 : 0.2435)}
.nodeset v(xdut.xgina.xtcell_xb)={0.23840 + (vdd - 1.8) * (vdd < 1.8 ? 0.1970 : 0.2435)}
.nodeset v(xdut.xgina.xtcell_ya)={0.74264 + (vdd - 1.8) * (vdd < 1.8 ? 0.0136 : -0.0011)}
.nodeset v(xdut.xgina.xtcell_yb)={0.74264 + (vdd - 1.8) * (vdd < 1.8 ? 0.0136 : -0.0011)}
.nodeset v(xdut.xgina.xtcell_za)={1.16060 + (vdd - 1.8) * (vdd < 1.8 ? -0.8491 : -1.0215)}
.nodeset v(xdut.xgina.xtcell_zb)={1.16060 + (vdd - 1.8) * (vdd < 1.8 ? -0.8491 : -1.0215)}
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
.nodeset v(xdut.xginb.xcmfb_sb)={1.29496 + (vdd - 1.8) * (vdd < 1.8 ? 1.9051 : 2.0750)}
.nodeset v(xdut.xginb.xcmfb_sd)={1.35984 + (vdd - 1.8) * (vdd < 1.8 ? 1.9282 : 2.1042)}
.nodeset v(xdut.xginb.xcmfb_tail)={0.34865 + (vdd - 1.8) * (vdd < 1.8 ? 0.2298 : 0.2972)}
.nodeset v(xdut.xginb.xcmfb_tc)={1.52757 + (vdd - 1.8) * (vdd < 1.8 ? 1.1303 : 1.1944)}
.nodeset v(xdut.xginb.xcmfb_tg)={0.68650 + (vdd - 1.8) * (vdd < 1.8 ? -0.1785 : -0.2331)}
.nodeset v(xdut.xginb.xtcell_ca)={1.54288 + (vdd - 1.8) * (vdd < 1.8 ? 1.1368 : 1.1916)}
.nodeset v(xdut.xginb.xtcell_cb)={1.54288 + (vdd - 1.8) * (vdd < 1.8 ? 1.1368 : 1.1916)}
.nodeset v(xdut.xginb.xtcell_ga)={0.87500 + (vdd - 1.8) * (vdd < 1.8 ? 0.0000 : -0.0000)}
.nodeset v(xdut.xginb.xtcell_gb)={0.87500 + (vdd - 1.8) * (vdd < 1.8 ? 0.0000 : -0.0000)}
.nodeset v(xdut.xginb.xtcell_xa)={0.23840 + (vdd - 1.8) * (vdd < 1.8 ? 0.1970 : 0.2435)}
.nodeset v(xdut.xginb.xtcell_xb)={0.23840 + (vdd - 1.8) * (vdd < 1.8 ? 0.1970 : 0.2435)}
.nodeset v(xdut.xginb.xtcell_ya)={0.74264 + (vdd - 1.8) * (vdd < 1.8 ? 0.0136 : -0.0011)}
.nodeset v(xdut.xginb.xtcell_yb)={0.74264 + (vdd - 1.8) * (vdd < 1.8 ? 0.0136 : -0.0011)}
.nodeset v(xdut.xginb.xtcell_za)={1.16060 + (vdd - 1.8) * (vdd < 1.8 ? -0.8491 : -1.0215)}
.nodeset v(xdut.xginb.xtcell_zb)={1.16060 + (vdd - 1.8) * (vdd < 1.8 ? -0.8491 : -1.0215)}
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
.nodeset v(xdut.xgl.xcmfb_sb)={1.29693 + (vdd - 1.8) * (vdd < 1.8 ? 1.9050 : 2.0774)}
.nodeset v(xdut.xgl.xcmfb_sd)={1.35264 + (vdd - 1.8) * (vdd < 1.8 ? 1.9293 : 2.0998)}
.nodeset v(xdut.xgl.xcmfb_tail)={0.34953 + (vdd - 1.8) * (vdd < 1.8 ? 0.2294 : 0.2983)}
.nodeset v(xdut.xgl.xcmfb_tc)={1.52757 + (vdd - 1.8) * (vdd < 1.8 ? 1.1303 : 1.1944)}
.nodeset v(xdut.xgl.xcmfb_tg)={0.68650 + (vdd - 1.8) * (vdd < 1.8 ? -0.1785 : -0.2331)}
.nodeset v(xdut.xgl.xtcell_ca)={1.54106 + (vdd - 1.8) * (vdd < 1.8 ? 1.1375 : 1.1909)}
.nodeset v(xdut.xgl.xtcell_cb)={1.54106 + (vdd - 1.8) * (vdd < 1.8 ? 1.1375 : 1.1909)}
.nodeset v(xdut.xgl.xtcell_ga)={0.86590 + (vdd - 1.8) * (vdd < 1.8 ? 0.0018 : -0.0063)}
.nodeset v(xdut.xgl.xtcell_gb)={0.86590 + (vdd - 1.8) * (vdd < 1.8 ? 0.0018 : -0.0063)}
.nodeset v(xdut.xgl.xtcell_xa)={0.23478 + (vdd - 1.8) * (vdd < 1.8 ? 0.1971 : 0.2409)}
.nodeset v(xdut.xgl.xtcell_xb)={0.23478 + (vdd - 1.8) * (vdd < 1.8 ? 0.1971 : 0.2409)}
.nodeset v(xdut.xgl.xtcell_ya)={0.73900 + (vdd - 1.8) * (vdd < 1.8 ? 0.0133 : -0.0038)}
.nodeset v(xdut.xgl.xtcell_yb)={0.73900 + (vdd - 1.8) * (vdd < 1.8 ? 0.0133 : -0.0038)}
.nodeset v(xdut.xgl.xtcell_za)={1.15775 + (vdd - 1.8) * (vdd < 1.8 ? -0.8499 : -1.0241)}
.nodeset v(xdut.xgl.xtcell_zb)={1.15775 + (vdd - 1.8) * (vdd < 1.8 ? -0.8499 : -1.0241)}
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
.nodeset v(xdut.xgs.xcmfb_sb)={1.29496 + (vdd - 1.8) * (vdd < 1.8 ? 1.9051 : 2.0750)}
.nodeset v(xdut.xgs.xcmfb_sd)={1.35984 + (vdd - 1.8) * (vdd < 1.8 ? 1.9282 : 2.1042)}
.nodeset v(xdut.xgs.xcmfb_tail)={0.34865 + (vdd - 1.8) * (vdd < 1.8 ? 0.2298 : 0.2972)}
.nodeset v(xdut.xgs.xcmfb_tc)={1.52757 + (vdd - 1.8) * (vdd < 1.8 ? 1.1303 : 1.1944)}
.nodeset v(xdut.xgs.xcmfb_tg)={0.68650 + (vdd - 1.8) * (vdd < 1.8 ? -0.1785 : -0.2331)}
.nodeset v(xdut.xgs.xtcell_ca)={1.54288 + (vdd - 1.8) * (vdd < 1.8 ? 1.1368 : 1.1916)}
.nodeset v(xdut.xgs.xtcell_cb)={1.54288 + (vdd - 1.8) * (vdd < 1.8 ? 1.1368 : 1.1916)}
.nodeset v(xdut.xgs.xtcell_ga)={0.86356 + (vdd - 1.8) * (vdd < 1.8 ? 0.0030 : -0.0095)}
.nodeset v(xdut.xgs.xtcell_gb)={0.86356 + (vdd - 1.8) * (vdd < 1.8 ? 0.0030 : -0.0095)}
.nodeset v(xdut.xgs.xtcell_xa)={0.23383 + (vdd - 1.8) * (vdd < 1.8 ? 0.1974 : 0.2398)}
.nodeset v(xdut.xgs.xtcell_xb)={0.23383 + (vdd - 1.8) * (vdd < 1.8 ? 0.1974 : 0.2398)}
.nodeset v(xdut.xgs.xtcell_ya)={0.73803 + (vdd - 1.8) * (vdd < 1.8 ? 0.0136 : -0.0050)}
.nodeset v(xdut.xgs.xtcell_yb)={0.73803 + (vdd - 1.8) * (vdd < 1.8 ? 0.0136 : -0.0050)}
.nodeset v(xdut.xgs.xtcell_za)={1.15699 + (vdd - 1.8) * (vdd < 1.8 ? -0.8497 : -1.0251)}
.nodeset v(xdut.xgs.xtcell_zb)={1.15699 + (vdd - 1.8) * (vdd < 1.8 ? -0.8497 : -1.0251)}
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

* Bank switch nodes, set by the code parameters so that they hold for any code
* after alterparam and reset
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
