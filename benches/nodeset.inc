* ----------------------------------------------------------------------------
* nodeset.inc  operating-point guesses of the filter
* ----------------------------------------------------------------------------
* Written on 2026-12-23 by design/nodeset.py (make nodeset) from the operating point
* of design/opdump.sp at tt, ss_cold, ss_hot, ff_cold, ff_hot; do not edit by hand. Each guess runs
* through the mean solution at 1.71, 1.8 and 1.89 V, so that Newton starts near
* the solution with every node common mode at vcm and needs no gmin stepping.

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
.nodeset v(xdut.x12.xcmfb_sb)={1.30017 + (vdd - 1.8) * (vdd < 1.8 ? 1.9286 : 2.1066)}
.nodeset v(xdut.x12.xcmfb_sd)={1.34997 + (vdd - 1.8) * (vdd < 1.8 ? 1.9455 : 2.1119)}
.nodeset v(xdut.x12.xcmfb_tail)={0.35098 + (vdd - 1.8) * (vdd < 1.8 ? 0.2396 : 0.3119)}
.nodeset v(xdut.x12.xcmfb_tc)={1.55901 + (vdd - 1.8) * (vdd < 1.8 ? 1.1337 : 1.1596)}
.nodeset v(xdut.x12.xcmfb_tg)={0.68527 + (vdd - 1.8) * (vdd < 1.8 ? -0.1987 : -0.2544)}
.nodeset v(xdut.x12.xtcell_ca)={1.57157 + (vdd - 1.8) * (vdd < 1.8 ? 1.1414 : 1.1557)}
.nodeset v(xdut.x12.xtcell_cb)={1.57157 + (vdd - 1.8) * (vdd < 1.8 ? 1.1414 : 1.1557)}
.nodeset v(xdut.x12.xtcell_ga)={0.86485 + (vdd - 1.8) * (vdd < 1.8 ? 0.0038 : -0.0067)}
.nodeset v(xdut.x12.xtcell_gb)={0.86485 + (vdd - 1.8) * (vdd < 1.8 ? 0.0038 : -0.0067)}
.nodeset v(xdut.x12.xtcell_xa)={0.23610 + (vdd - 1.8) * (vdd < 1.8 ? 0.2201 : 0.2642)}
.nodeset v(xdut.x12.xtcell_xb)={0.23610 + (vdd - 1.8) * (vdd < 1.8 ? 0.2201 : 0.2642)}
.nodeset v(xdut.x12.xtcell_ya)={0.74006 + (vdd - 1.8) * (vdd < 1.8 ? 0.0311 : 0.0141)}
.nodeset v(xdut.x12.xtcell_yb)={0.74006 + (vdd - 1.8) * (vdd < 1.8 ? 0.0311 : 0.0141)}
.nodeset v(xdut.x12.xtcell_za)={1.15814 + (vdd - 1.8) * (vdd < 1.8 ? -0.8453 : -1.0185)}
.nodeset v(xdut.x12.xtcell_zb)={1.15814 + (vdd - 1.8) * (vdd < 1.8 ? -0.8453 : -1.0185)}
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
.nodeset v(xdut.x21.xcmfb_sb)={1.29749 + (vdd - 1.8) * (vdd < 1.8 ? 1.9291 : 2.1026)}
.nodeset v(xdut.x21.xcmfb_sd)={1.35933 + (vdd - 1.8) * (vdd < 1.8 ? 1.9425 : 2.1197)}
.nodeset v(xdut.x21.xcmfb_tail)={0.34978 + (vdd - 1.8) * (vdd < 1.8 ? 0.2403 : 0.3098)}
.nodeset v(xdut.x21.xcmfb_tc)={1.55901 + (vdd - 1.8) * (vdd < 1.8 ? 1.1337 : 1.1596)}
.nodeset v(xdut.x21.xcmfb_tg)={0.68527 + (vdd - 1.8) * (vdd < 1.8 ? -0.1987 : -0.2544)}
.nodeset v(xdut.x21.xtcell_ca)={1.57392 + (vdd - 1.8) * (vdd < 1.8 ? 1.1401 : 1.1577)}
.nodeset v(xdut.x21.xtcell_cb)={1.57392 + (vdd - 1.8) * (vdd < 1.8 ? 1.1401 : 1.1577)}
.nodeset v(xdut.x21.xtcell_ga)={0.86799 + (vdd - 1.8) * (vdd < 1.8 ? 0.0018 : -0.0013)}
.nodeset v(xdut.x21.xtcell_gb)={0.86799 + (vdd - 1.8) * (vdd < 1.8 ? 0.0018 : -0.0013)}
.nodeset v(xdut.x21.xtcell_xa)={0.23733 + (vdd - 1.8) * (vdd < 1.8 ? 0.2195 : 0.2660)}
.nodeset v(xdut.x21.xtcell_xb)={0.23733 + (vdd - 1.8) * (vdd < 1.8 ? 0.2195 : 0.2660)}
.nodeset v(xdut.x21.xtcell_ya)={0.74130 + (vdd - 1.8) * (vdd < 1.8 ? 0.0305 : 0.0159)}
.nodeset v(xdut.x21.xtcell_yb)={0.74130 + (vdd - 1.8) * (vdd < 1.8 ? 0.0305 : 0.0159)}
.nodeset v(xdut.x21.xtcell_za)={1.15912 + (vdd - 1.8) * (vdd < 1.8 ? -0.8458 : -1.0171)}
.nodeset v(xdut.x21.xtcell_zb)={1.15912 + (vdd - 1.8) * (vdd < 1.8 ? -0.8458 : -1.0171)}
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
.nodeset v(xdut.x23.xcmfb_sb)={1.29930 + (vdd - 1.8) * (vdd < 1.8 ? 1.9290 : 2.1044)}
.nodeset v(xdut.x23.xcmfb_sd)={1.35288 + (vdd - 1.8) * (vdd < 1.8 ? 1.9440 : 2.1172)}
.nodeset v(xdut.x23.xcmfb_tail)={0.35059 + (vdd - 1.8) * (vdd < 1.8 ? 0.2399 : 0.3108)}
.nodeset v(xdut.x23.xcmfb_tc)={1.55901 + (vdd - 1.8) * (vdd < 1.8 ? 1.1337 : 1.1596)}
.nodeset v(xdut.x23.xcmfb_tg)={0.68527 + (vdd - 1.8) * (vdd < 1.8 ? -0.1987 : -0.2544)}
.nodeset v(xdut.x23.xtcell_ca)={1.57233 + (vdd - 1.8) * (vdd < 1.8 ? 1.1408 : 1.1571)}
.nodeset v(xdut.x23.xtcell_cb)={1.57233 + (vdd - 1.8) * (vdd < 1.8 ? 1.1408 : 1.1571)}
.nodeset v(xdut.x23.xtcell_ga)={0.86799 + (vdd - 1.8) * (vdd < 1.8 ? 0.0018 : -0.0013)}
.nodeset v(xdut.x23.xtcell_gb)={0.86799 + (vdd - 1.8) * (vdd < 1.8 ? 0.0018 : -0.0013)}
.nodeset v(xdut.x23.xtcell_xa)={0.23733 + (vdd - 1.8) * (vdd < 1.8 ? 0.2195 : 0.2660)}
.nodeset v(xdut.x23.xtcell_xb)={0.23733 + (vdd - 1.8) * (vdd < 1.8 ? 0.2195 : 0.2660)}
.nodeset v(xdut.x23.xtcell_ya)={0.74131 + (vdd - 1.8) * (vdd < 1.8 ? 0.0305 : 0.0159)}
.nodeset v(xdut.x23.xtcell_yb)={0.74131 + (vdd - 1.8) * (vdd < 1.8 ? 0.0305 : 0.0159)}
.nodeset v(xdut.x23.xtcell_za)={1.15912 + (vdd - 1.8) * (vdd < 1.8 ? -0.8458 : -1.0171)}
.nodeset v(xdut.x23.xtcell_zb)={1.15912 + (vdd - 1.8) * (vdd < 1.8 ? -0.8458 : -1.0171)}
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
.nodeset v(xdut.x32.xcmfb_sb)={1.30017 + (vdd - 1.8) * (vdd < 1.8 ? 1.9286 : 2.1066)}
.nodeset v(xdut.x32.xcmfb_sd)={1.34997 + (vdd - 1.8) * (vdd < 1.8 ? 1.9455 : 2.1119)}
.nodeset v(xdut.x32.xcmfb_tail)={0.35098 + (vdd - 1.8) * (vdd < 1.8 ? 0.2396 : 0.3119)}
.nodeset v(xdut.x32.xcmfb_tc)={1.55901 + (vdd - 1.8) * (vdd < 1.8 ? 1.1337 : 1.1596)}
.nodeset v(xdut.x32.xcmfb_tg)={0.68527 + (vdd - 1.8) * (vdd < 1.8 ? -0.1987 : -0.2544)}
.nodeset v(xdut.x32.xtcell_ca)={1.57157 + (vdd - 1.8) * (vdd < 1.8 ? 1.1414 : 1.1557)}
.nodeset v(xdut.x32.xtcell_cb)={1.57157 + (vdd - 1.8) * (vdd < 1.8 ? 1.1414 : 1.1557)}
.nodeset v(xdut.x32.xtcell_ga)={0.86699 + (vdd - 1.8) * (vdd < 1.8 ? 0.0027 : -0.0041)}
.nodeset v(xdut.x32.xtcell_gb)={0.86699 + (vdd - 1.8) * (vdd < 1.8 ? 0.0027 : -0.0041)}
.nodeset v(xdut.x32.xtcell_xa)={0.23694 + (vdd - 1.8) * (vdd < 1.8 ? 0.2198 : 0.2650)}
.nodeset v(xdut.x32.xtcell_xb)={0.23694 + (vdd - 1.8) * (vdd < 1.8 ? 0.2198 : 0.2650)}
.nodeset v(xdut.x32.xtcell_ya)={0.74091 + (vdd - 1.8) * (vdd < 1.8 ? 0.0308 : 0.0149)}
.nodeset v(xdut.x32.xtcell_yb)={0.74091 + (vdd - 1.8) * (vdd < 1.8 ? 0.0308 : 0.0149)}
.nodeset v(xdut.x32.xtcell_za)={1.15881 + (vdd - 1.8) * (vdd < 1.8 ? -0.8456 : -1.0179)}
.nodeset v(xdut.x32.xtcell_zb)={1.15881 + (vdd - 1.8) * (vdd < 1.8 ? -0.8456 : -1.0179)}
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
.nodeset v(xdut.xgina.xcmfb_sb)={1.29749 + (vdd - 1.8) * (vdd < 1.8 ? 1.9291 : 2.1026)}
.nodeset v(xdut.xgina.xcmfb_sd)={1.35933 + (vdd - 1.8) * (vdd < 1.8 ? 1.9425 : 2.1197)}
.nodeset v(xdut.xgina.xcmfb_tail)={0.34978 + (vdd - 1.8) * (vdd < 1.8 ? 0.2403 : 0.3098)}
.nodeset v(xdut.xgina.xcmfb_tc)={1.55901 + (vdd - 1.8) * (vdd < 1.8 ? 1.1337 : 1.1596)}
.nodeset v(xdut.xgina.xcmfb_tg)={0.68527 + (vdd - 1.8) * (vdd < 1.8 ? -0.1987 : -0.2544)}
.nodeset v(xdut.xgina.xtcell_ca)={1.57392 + (vdd - 1.8) * (vdd < 1.8 ? 1.1401 : 1.1577)}
.nodeset v(xdut.xgina.xtcell_cb)={1.57392 + (vdd - 1.8) * (vdd < 1.8 ? 1.1401 : 1.1577)}
.nodeset v(xdut.xgina.xtcell_ga)={0.87500 + (vdd - 1.8) * (vdd < 1.8 ? -0.0000 : 0.0000)}
.nodeset v(xdut.xgina.xtcell_gb)={0.87500 + (vdd - 1.8) * (vdd < 1.8 ? -0.0000 : 0.0000)}
.nodeset v(xdut.xgina.xtcell_xa)={0.24010 + (vdd - 1.8) * (vdd < 1.8 ? 0.2189 : 0.2661)}
.nodeset v(xdut.xgina.xtcell_xb)={0.24010 + (vdd - 1.8) * (vdd < 1.8 ? 0.2189 : 0.2661)}
.nodeset v(xdut.xgina.xtcell_ya)={0.74409 + (vdd - 1.8) * (vdd < 1.8 ? 0.0300 : 0.0160)}
.nodeset v(xdut.xgina.xtcell_yb)={0.74409 + (vdd - 1.8) * (vdd < 1.8 ? 0.0300 : 0.0160)}
.nodeset v(xdut.xgina.xtcell_za)={1.16129 + (vdd - 1.8) * (vdd < 1.8 ? -0.8460 : -1.0169)}
.nodeset v(xdut.xgina.xtcell_zb)={1.16129 + (vdd - 1.8) * (vdd < 1.8 ? -0.8460 : -1.0169)}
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
.nodeset v(xdut.xginb.xcmfb_sb)={1.29749 + (vdd - 1.8) * (vdd < 1.8 ? 1.9291 : 2.1026)}
.nodeset v(xdut.xginb.xcmfb_sd)={1.35933 + (vdd - 1.8) * (vdd < 1.8 ? 1.9425 : 2.1197)}
.nodeset v(xdut.xginb.xcmfb_tail)={0.34978 + (vdd - 1.8) * (vdd < 1.8 ? 0.2403 : 0.3098)}
.nodeset v(xdut.xginb.xcmfb_tc)={1.55901 + (vdd - 1.8) * (vdd < 1.8 ? 1.1337 : 1.1596)}
.nodeset v(xdut.xginb.xcmfb_tg)={0.68527 + (vdd - 1.8) * (vdd < 1.8 ? -0.1987 : -0.2544)}
.nodeset v(xdut.xginb.xtcell_ca)={1.57392 + (vdd - 1.8) * (vdd < 1.8 ? 1.1401 : 1.1577)}
.nodeset v(xdut.xginb.xtcell_cb)={1.57392 + (vdd - 1.8) * (vdd < 1.8 ? 1.1401 : 1.1577)}
.nodeset v(xdut.xginb.xtcell_ga)={0.87500 + (vdd - 1.8) * (vdd < 1.8 ? -0.0000 : 0.0000)}
.nodeset v(xdut.xginb.xtcell_gb)={0.87500 + (vdd - 1.8) * (vdd < 1.8 ? -0.0000 : 0.0000)}
.nodeset v(xdut.xginb.xtcell_xa)={0.24010 + (vdd - 1.8) * (vdd < 1.8 ? 0.2189 : 0.2661)}
.nodeset v(xdut.xginb.xtcell_xb)={0.24010 + (vdd - 1.8) * (vdd < 1.8 ? 0.2189 : 0.2661)}
.nodeset v(xdut.xginb.xtcell_ya)={0.74409 + (vdd - 1.8) * (vdd < 1.8 ? 0.0300 : 0.0160)}
.nodeset v(xdut.xginb.xtcell_yb)={0.74409 + (vdd - 1.8) * (vdd < 1.8 ? 0.0300 : 0.0160)}
.nodeset v(xdut.xginb.xtcell_za)={1.16129 + (vdd - 1.8) * (vdd < 1.8 ? -0.8460 : -1.0169)}
.nodeset v(xdut.xginb.xtcell_zb)={1.16129 + (vdd - 1.8) * (vdd < 1.8 ? -0.8460 : -1.0169)}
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
.nodeset v(xdut.xgl.xcmfb_sb)={1.29930 + (vdd - 1.8) * (vdd < 1.8 ? 1.9290 : 2.1044)}
.nodeset v(xdut.xgl.xcmfb_sd)={1.35288 + (vdd - 1.8) * (vdd < 1.8 ? 1.9440 : 2.1172)}
.nodeset v(xdut.xgl.xcmfb_tail)={0.35059 + (vdd - 1.8) * (vdd < 1.8 ? 0.2399 : 0.3108)}
.nodeset v(xdut.xgl.xcmfb_tc)={1.55901 + (vdd - 1.8) * (vdd < 1.8 ? 1.1337 : 1.1596)}
.nodeset v(xdut.xgl.xcmfb_tg)={0.68527 + (vdd - 1.8) * (vdd < 1.8 ? -0.1987 : -0.2544)}
.nodeset v(xdut.xgl.xtcell_ca)={1.57233 + (vdd - 1.8) * (vdd < 1.8 ? 1.1408 : 1.1571)}
.nodeset v(xdut.xgl.xtcell_cb)={1.57233 + (vdd - 1.8) * (vdd < 1.8 ? 1.1408 : 1.1571)}
.nodeset v(xdut.xgl.xtcell_ga)={0.86699 + (vdd - 1.8) * (vdd < 1.8 ? 0.0027 : -0.0041)}
.nodeset v(xdut.xgl.xtcell_gb)={0.86699 + (vdd - 1.8) * (vdd < 1.8 ? 0.0027 : -0.0041)}
.nodeset v(xdut.xgl.xtcell_xa)={0.23693 + (vdd - 1.8) * (vdd < 1.8 ? 0.2198 : 0.2650)}
.nodeset v(xdut.xgl.xtcell_xb)={0.23693 + (vdd - 1.8) * (vdd < 1.8 ? 0.2198 : 0.2650)}
.nodeset v(xdut.xgl.xtcell_ya)={0.74091 + (vdd - 1.8) * (vdd < 1.8 ? 0.0308 : 0.0149)}
.nodeset v(xdut.xgl.xtcell_yb)={0.74091 + (vdd - 1.8) * (vdd < 1.8 ? 0.0308 : 0.0149)}
.nodeset v(xdut.xgl.xtcell_za)={1.15881 + (vdd - 1.8) * (vdd < 1.8 ? -0.8456 : -1.0179)}
.nodeset v(xdut.xgl.xtcell_zb)={1.15881 + (vdd - 1.8) * (vdd < 1.8 ? -0.8456 : -1.0179)}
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
.nodeset v(xdut.xgs.xcmfb_sb)={1.29749 + (vdd - 1.8) * (vdd < 1.8 ? 1.9291 : 2.1026)}
.nodeset v(xdut.xgs.xcmfb_sd)={1.35933 + (vdd - 1.8) * (vdd < 1.8 ? 1.9425 : 2.1197)}
.nodeset v(xdut.xgs.xcmfb_tail)={0.34978 + (vdd - 1.8) * (vdd < 1.8 ? 0.2403 : 0.3098)}
.nodeset v(xdut.xgs.xcmfb_tc)={1.55901 + (vdd - 1.8) * (vdd < 1.8 ? 1.1337 : 1.1596)}
.nodeset v(xdut.xgs.xcmfb_tg)={0.68527 + (vdd - 1.8) * (vdd < 1.8 ? -0.1987 : -0.2544)}
.nodeset v(xdut.xgs.xtcell_ca)={1.57392 + (vdd - 1.8) * (vdd < 1.8 ? 1.1401 : 1.1577)}
.nodeset v(xdut.xgs.xtcell_cb)={1.57392 + (vdd - 1.8) * (vdd < 1.8 ? 1.1401 : 1.1577)}
.nodeset v(xdut.xgs.xtcell_ga)={0.86485 + (vdd - 1.8) * (vdd < 1.8 ? 0.0038 : -0.0067)}
.nodeset v(xdut.xgs.xtcell_gb)={0.86485 + (vdd - 1.8) * (vdd < 1.8 ? 0.0038 : -0.0067)}
.nodeset v(xdut.xgs.xtcell_xa)={0.23609 + (vdd - 1.8) * (vdd < 1.8 ? 0.2201 : 0.2642)}
.nodeset v(xdut.xgs.xtcell_xb)={0.23609 + (vdd - 1.8) * (vdd < 1.8 ? 0.2201 : 0.2642)}
.nodeset v(xdut.xgs.xtcell_ya)={0.74005 + (vdd - 1.8) * (vdd < 1.8 ? 0.0311 : 0.0141)}
.nodeset v(xdut.xgs.xtcell_yb)={0.74005 + (vdd - 1.8) * (vdd < 1.8 ? 0.0311 : 0.0141)}
.nodeset v(xdut.xgs.xtcell_za)={1.15813 + (vdd - 1.8) * (vdd < 1.8 ? -0.8453 : -1.0185)}
.nodeset v(xdut.xgs.xtcell_zb)={1.15813 + (vdd - 1.8) * (vdd < 1.8 ? -0.8453 : -1.0185)}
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
