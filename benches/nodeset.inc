* ----------------------------------------------------------------------------
* nodeset.inc  operating-point guesses of the filter
* ----------------------------------------------------------------------------
* Written on 2026-12-24 by design/nodeset.py (make nodeset) from the operating point
* of design/opdump.sp at tt, ss_cold, ss_hot, ff_cold, ff_hot; do not edit by hand. Each guess runs
* through the mean solution at 1.71, 1.8 and 1.89 V, so that Newton starts near
* the solution with every node common mode at vcm and needs no gmin stepping.

.nodeset v(outn)={0.86577 + (vdd - 1.8) * (vdd < 1.8 ? 0.0018 : -0.0063)}
.nodeset v(outp)={0.86577 + (vdd - 1.8) * (vdd < 1.8 ? 0.0018 : -0.0063)}
.nodeset v(xdut.bc)={0.35080 + (vdd - 1.8) * (vdd < 1.8 ? 1.3877 : 1.6836)}
.nodeset v(xdut.bl)={0.52433 + (vdd - 1.8) * (vdd < 1.8 ? 1.0815 : 1.2799)}
.nodeset v(xdut.bn)={0.67501 + (vdd - 1.8) * (vdd < 1.8 ? -0.1550 : -0.1827)}
.nodeset v(xdut.bp)={0.51283 + (vdd - 1.8) * (vdd < 1.8 ? 1.0244 : 1.2027)}
.nodeset v(xdut.ivc)={0.67532 + (vdd - 1.8) * (vdd < 1.8 ? -0.1553 : -0.1932)}
.nodeset v(xdut.n1n)={0.86341 + (vdd - 1.8) * (vdd < 1.8 ? 0.0025 : -0.0100)}
.nodeset v(xdut.n1p)={0.86341 + (vdd - 1.8) * (vdd < 1.8 ? 0.0025 : -0.0100)}
.nodeset v(xdut.n2ln)={0.86679 + (vdd - 1.8) * (vdd < 1.8 ? 0.0011 : -0.0029)}
.nodeset v(xdut.n2lp)={0.86679 + (vdd - 1.8) * (vdd < 1.8 ? 0.0011 : -0.0029)}
.nodeset v(xdut.n2n)={0.86679 + (vdd - 1.8) * (vdd < 1.8 ? 0.0011 : -0.0029)}
.nodeset v(xdut.n2p)={0.86679 + (vdd - 1.8) * (vdd < 1.8 ? 0.0011 : -0.0029)}
.nodeset v(xdut.vcb)={0.73003 + (vdd - 1.8) * (vdd < 1.8 ? 0.0000 : 0.0001)}
.nodeset v(xdut.vcbi)={0.73002 + (vdd - 1.8) * (vdd < 1.8 ? 0.0001 : 0.0001)}
.nodeset v(xdut.x12.cm)={0.86679 + (vdd - 1.8) * (vdd < 1.8 ? 0.0011 : -0.0029)}
.nodeset v(xdut.x12.kd1)={0.59867 + (vdd - 1.8) * (vdd < 1.8 ? 1.0294 : 1.2203)}
.nodeset v(xdut.x12.kd2)={0.58802 + (vdd - 1.8) * (vdd < 1.8 ? 1.0289 : 1.2148)}
.nodeset v(xdut.x12.kt)={0.22250 + (vdd - 1.8) * (vdd < 1.8 ? 0.2308 : 0.2511)}
.nodeset v(xdut.x12.ld1)={0.69049 + (vdd - 1.8) * (vdd < 1.8 ? -0.1480 : -0.1827)}
.nodeset v(xdut.x12.ld2)={0.68226 + (vdd - 1.8) * (vdd < 1.8 ? -0.1447 : -0.1848)}
.nodeset v(xdut.x12.lt)={1.28630 + (vdd - 1.8) * (vdd < 1.8 ? -0.8923 : -1.0688)}
.nodeset v(xdut.x12.qa)={0.05589 + (vdd - 1.8) * (vdd < 1.8 ? -0.0067 : 0.0090)}
.nodeset v(xdut.x12.qd)={1.68994 + (vdd - 1.8) * (vdd < 1.8 ? 0.9805 : 0.9782)}
.nodeset v(xdut.x12.trim)={0.57708 + (vdd - 1.8) * (vdd < 1.8 ? 1.1714 : 1.4274)}
.nodeset v(xdut.x12.xcmfb_sb)={1.29784 + (vdd - 1.8) * (vdd < 1.8 ? 1.9180 : 2.0939)}
.nodeset v(xdut.x12.xcmfb_sd)={1.35012 + (vdd - 1.8) * (vdd < 1.8 ? 1.9424 : 2.1055)}
.nodeset v(xdut.x12.xcmfb_tail)={0.34993 + (vdd - 1.8) * (vdd < 1.8 ? 0.2351 : 0.3059)}
.nodeset v(xdut.x12.xcmfb_tc)={1.52720 + (vdd - 1.8) * (vdd < 1.8 ? 1.1853 : 1.2467)}
.nodeset v(xdut.x12.xcmfb_tg)={0.68637 + (vdd - 1.8) * (vdd < 1.8 ? -0.1905 : -0.2448)}
.nodeset v(xdut.x12.xtcell_ca)={1.53999 + (vdd - 1.8) * (vdd < 1.8 ? 1.1926 : 1.2411)}
.nodeset v(xdut.x12.xtcell_cb)={1.53999 + (vdd - 1.8) * (vdd < 1.8 ? 1.1926 : 1.2411)}
.nodeset v(xdut.x12.xtcell_ga)={0.86341 + (vdd - 1.8) * (vdd < 1.8 ? 0.0025 : -0.0100)}
.nodeset v(xdut.x12.xtcell_gb)={0.86341 + (vdd - 1.8) * (vdd < 1.8 ? 0.0025 : -0.0100)}
.nodeset v(xdut.x12.xtcell_xa)={0.23374 + (vdd - 1.8) * (vdd < 1.8 ? 0.2097 : 0.2519)}
.nodeset v(xdut.x12.xtcell_xb)={0.23374 + (vdd - 1.8) * (vdd < 1.8 ? 0.2097 : 0.2519)}
.nodeset v(xdut.x12.xtcell_ya)={0.73797 + (vdd - 1.8) * (vdd < 1.8 ? 0.0190 : 0.0002)}
.nodeset v(xdut.x12.xtcell_yb)={0.73797 + (vdd - 1.8) * (vdd < 1.8 ? 0.0190 : 0.0002)}
.nodeset v(xdut.x12.xtcell_za)={1.15698 + (vdd - 1.8) * (vdd < 1.8 ? -0.8575 : -1.0323)}
.nodeset v(xdut.x12.xtcell_zb)={1.15698 + (vdd - 1.8) * (vdd < 1.8 ? -0.8575 : -1.0323)}
.nodeset v(xdut.x21.cm)={0.86341 + (vdd - 1.8) * (vdd < 1.8 ? 0.0025 : -0.0100)}
.nodeset v(xdut.x21.kd1)={0.60098 + (vdd - 1.8) * (vdd < 1.8 ? 1.0287 : 1.2256)}
.nodeset v(xdut.x21.kd2)={0.58594 + (vdd - 1.8) * (vdd < 1.8 ? 1.0292 : 1.2101)}
.nodeset v(xdut.x21.kt)={0.22113 + (vdd - 1.8) * (vdd < 1.8 ? 0.2312 : 0.2482)}
.nodeset v(xdut.x21.ld1)={0.69211 + (vdd - 1.8) * (vdd < 1.8 ? -0.1494 : -0.1795)}
.nodeset v(xdut.x21.ld2)={0.68050 + (vdd - 1.8) * (vdd < 1.8 ? -0.1436 : -0.1884)}
.nodeset v(xdut.x21.lt)={1.28459 + (vdd - 1.8) * (vdd < 1.8 ? -0.8916 : -1.0723)}
.nodeset v(xdut.x21.qa)={0.05416 + (vdd - 1.8) * (vdd < 1.8 ? -0.0062 : 0.0049)}
.nodeset v(xdut.x21.qd)={1.68642 + (vdd - 1.8) * (vdd < 1.8 ? 0.9819 : 0.9707)}
.nodeset v(xdut.x21.trim)={0.55446 + (vdd - 1.8) * (vdd < 1.8 ? 1.1808 : 1.3979)}
.nodeset v(xdut.x21.xcmfb_sb)={1.29498 + (vdd - 1.8) * (vdd < 1.8 ? 1.9180 : 2.0885)}
.nodeset v(xdut.x21.xcmfb_sd)={1.36039 + (vdd - 1.8) * (vdd < 1.8 ? 1.9418 : 2.1183)}
.nodeset v(xdut.x21.xcmfb_tail)={0.34866 + (vdd - 1.8) * (vdd < 1.8 ? 0.2356 : 0.3033)}
.nodeset v(xdut.x21.xcmfb_tc)={1.52720 + (vdd - 1.8) * (vdd < 1.8 ? 1.1853 : 1.2467)}
.nodeset v(xdut.x21.xcmfb_tg)={0.68637 + (vdd - 1.8) * (vdd < 1.8 ? -0.1905 : -0.2448)}
.nodeset v(xdut.x21.xtcell_ca)={1.54264 + (vdd - 1.8) * (vdd < 1.8 ? 1.1913 : 1.2435)}
.nodeset v(xdut.x21.xtcell_cb)={1.54264 + (vdd - 1.8) * (vdd < 1.8 ? 1.1913 : 1.2435)}
.nodeset v(xdut.x21.xtcell_ga)={0.86679 + (vdd - 1.8) * (vdd < 1.8 ? 0.0011 : -0.0029)}
.nodeset v(xdut.x21.xtcell_gb)={0.86679 + (vdd - 1.8) * (vdd < 1.8 ? 0.0011 : -0.0029)}
.nodeset v(xdut.x21.xtcell_xa)={0.23510 + (vdd - 1.8) * (vdd < 1.8 ? 0.2094 : 0.2546)}
.nodeset v(xdut.x21.xtcell_xb)={0.23510 + (vdd - 1.8) * (vdd < 1.8 ? 0.2094 : 0.2546)}
.nodeset v(xdut.x21.xtcell_ya)={0.73934 + (vdd - 1.8) * (vdd < 1.8 ? 0.0187 : 0.0029)}
.nodeset v(xdut.x21.xtcell_yb)={0.73934 + (vdd - 1.8) * (vdd < 1.8 ? 0.0187 : 0.0029)}
.nodeset v(xdut.x21.xtcell_za)={1.15806 + (vdd - 1.8) * (vdd < 1.8 ? -0.8576 : -1.0301)}
.nodeset v(xdut.x21.xtcell_zb)={1.15806 + (vdd - 1.8) * (vdd < 1.8 ? -0.8576 : -1.0301)}
.nodeset v(xdut.x23.cm)={0.86577 + (vdd - 1.8) * (vdd < 1.8 ? 0.0018 : -0.0063)}
.nodeset v(xdut.x23.kd1)={0.59936 + (vdd - 1.8) * (vdd < 1.8 ? 1.0291 : 1.2228)}
.nodeset v(xdut.x23.kd2)={0.58739 + (vdd - 1.8) * (vdd < 1.8 ? 1.0291 : 1.2126)}
.nodeset v(xdut.x23.kt)={0.22208 + (vdd - 1.8) * (vdd < 1.8 ? 0.2310 : 0.2498)}
.nodeset v(xdut.x23.ld1)={0.69098 + (vdd - 1.8) * (vdd < 1.8 ? -0.1486 : -0.1811)}
.nodeset v(xdut.x23.ld2)={0.68173 + (vdd - 1.8) * (vdd < 1.8 ? -0.1442 : -0.1865)}
.nodeset v(xdut.x23.lt)={1.28578 + (vdd - 1.8) * (vdd < 1.8 ? -0.8919 : -1.0705)}
.nodeset v(xdut.x23.qa)={0.05536 + (vdd - 1.8) * (vdd < 1.8 ? -0.0064 : 0.0071)}
.nodeset v(xdut.x23.qd)={1.68888 + (vdd - 1.8) * (vdd < 1.8 ? 0.9812 : 0.9747)}
.nodeset v(xdut.x23.trim)={0.57010 + (vdd - 1.8) * (vdd < 1.8 ? 1.1757 : 1.4098)}
.nodeset v(xdut.x23.xcmfb_sb)={1.29696 + (vdd - 1.8) * (vdd < 1.8 ? 1.9182 : 2.0912)}
.nodeset v(xdut.x23.xcmfb_sd)={1.35312 + (vdd - 1.8) * (vdd < 1.8 ? 1.9416 : 2.1126)}
.nodeset v(xdut.x23.xcmfb_tail)={0.34954 + (vdd - 1.8) * (vdd < 1.8 ? 0.2354 : 0.3046)}
.nodeset v(xdut.x23.xcmfb_tc)={1.52720 + (vdd - 1.8) * (vdd < 1.8 ? 1.1853 : 1.2467)}
.nodeset v(xdut.x23.xcmfb_tg)={0.68637 + (vdd - 1.8) * (vdd < 1.8 ? -0.1905 : -0.2448)}
.nodeset v(xdut.x23.xtcell_ca)={1.54080 + (vdd - 1.8) * (vdd < 1.8 ? 1.1920 : 1.2428)}
.nodeset v(xdut.x23.xtcell_cb)={1.54080 + (vdd - 1.8) * (vdd < 1.8 ? 1.1920 : 1.2428)}
.nodeset v(xdut.x23.xtcell_ga)={0.86679 + (vdd - 1.8) * (vdd < 1.8 ? 0.0011 : -0.0029)}
.nodeset v(xdut.x23.xtcell_gb)={0.86679 + (vdd - 1.8) * (vdd < 1.8 ? 0.0011 : -0.0029)}
.nodeset v(xdut.x23.xtcell_xa)={0.23510 + (vdd - 1.8) * (vdd < 1.8 ? 0.2094 : 0.2546)}
.nodeset v(xdut.x23.xtcell_xb)={0.23510 + (vdd - 1.8) * (vdd < 1.8 ? 0.2094 : 0.2546)}
.nodeset v(xdut.x23.xtcell_ya)={0.73935 + (vdd - 1.8) * (vdd < 1.8 ? 0.0187 : 0.0029)}
.nodeset v(xdut.x23.xtcell_yb)={0.73935 + (vdd - 1.8) * (vdd < 1.8 ? 0.0187 : 0.0029)}
.nodeset v(xdut.x23.xtcell_za)={1.15807 + (vdd - 1.8) * (vdd < 1.8 ? -0.8576 : -1.0300)}
.nodeset v(xdut.x23.xtcell_zb)={1.15807 + (vdd - 1.8) * (vdd < 1.8 ? -0.8576 : -1.0300)}
.nodeset v(xdut.x32.cm)={0.86679 + (vdd - 1.8) * (vdd < 1.8 ? 0.0011 : -0.0029)}
.nodeset v(xdut.x32.kd1)={0.59867 + (vdd - 1.8) * (vdd < 1.8 ? 1.0294 : 1.2203)}
.nodeset v(xdut.x32.kd2)={0.58802 + (vdd - 1.8) * (vdd < 1.8 ? 1.0289 : 1.2148)}
.nodeset v(xdut.x32.kt)={0.22250 + (vdd - 1.8) * (vdd < 1.8 ? 0.2308 : 0.2511)}
.nodeset v(xdut.x32.ld1)={0.69049 + (vdd - 1.8) * (vdd < 1.8 ? -0.1480 : -0.1827)}
.nodeset v(xdut.x32.ld2)={0.68226 + (vdd - 1.8) * (vdd < 1.8 ? -0.1447 : -0.1848)}
.nodeset v(xdut.x32.lt)={1.28630 + (vdd - 1.8) * (vdd < 1.8 ? -0.8923 : -1.0688)}
.nodeset v(xdut.x32.qa)={0.05589 + (vdd - 1.8) * (vdd < 1.8 ? -0.0067 : 0.0090)}
.nodeset v(xdut.x32.qd)={1.68994 + (vdd - 1.8) * (vdd < 1.8 ? 0.9805 : 0.9782)}
.nodeset v(xdut.x32.trim)={0.57708 + (vdd - 1.8) * (vdd < 1.8 ? 1.1714 : 1.4274)}
.nodeset v(xdut.x32.xcmfb_sb)={1.29784 + (vdd - 1.8) * (vdd < 1.8 ? 1.9180 : 2.0939)}
.nodeset v(xdut.x32.xcmfb_sd)={1.35012 + (vdd - 1.8) * (vdd < 1.8 ? 1.9424 : 2.1055)}
.nodeset v(xdut.x32.xcmfb_tail)={0.34993 + (vdd - 1.8) * (vdd < 1.8 ? 0.2351 : 0.3059)}
.nodeset v(xdut.x32.xcmfb_tc)={1.52720 + (vdd - 1.8) * (vdd < 1.8 ? 1.1853 : 1.2467)}
.nodeset v(xdut.x32.xcmfb_tg)={0.68637 + (vdd - 1.8) * (vdd < 1.8 ? -0.1905 : -0.2448)}
.nodeset v(xdut.x32.xtcell_ca)={1.53999 + (vdd - 1.8) * (vdd < 1.8 ? 1.1926 : 1.2411)}
.nodeset v(xdut.x32.xtcell_cb)={1.53999 + (vdd - 1.8) * (vdd < 1.8 ? 1.1926 : 1.2411)}
.nodeset v(xdut.x32.xtcell_ga)={0.86577 + (vdd - 1.8) * (vdd < 1.8 ? 0.0018 : -0.0063)}
.nodeset v(xdut.x32.xtcell_gb)={0.86577 + (vdd - 1.8) * (vdd < 1.8 ? 0.0018 : -0.0063)}
.nodeset v(xdut.x32.xtcell_xa)={0.23469 + (vdd - 1.8) * (vdd < 1.8 ? 0.2096 : 0.2533)}
.nodeset v(xdut.x32.xtcell_xb)={0.23469 + (vdd - 1.8) * (vdd < 1.8 ? 0.2096 : 0.2533)}
.nodeset v(xdut.x32.xtcell_ya)={0.73893 + (vdd - 1.8) * (vdd < 1.8 ? 0.0189 : 0.0016)}
.nodeset v(xdut.x32.xtcell_yb)={0.73893 + (vdd - 1.8) * (vdd < 1.8 ? 0.0189 : 0.0016)}
.nodeset v(xdut.x32.xtcell_za)={1.15774 + (vdd - 1.8) * (vdd < 1.8 ? -0.8575 : -1.0311)}
.nodeset v(xdut.x32.xtcell_zb)={1.15774 + (vdd - 1.8) * (vdd < 1.8 ? -0.8575 : -1.0311)}
.nodeset v(xdut.xbias.bq)={0.69533 + (vdd - 1.8) * (vdd < 1.8 ? 1.0863 : 1.3103)}
.nodeset v(xdut.xbias.rd)={1.15620 + (vdd - 1.8) * (vdd < 1.8 ? 1.0007 : 1.1932)}
.nodeset v(xdut.xbias.xrep.blf)={0.52433 + (vdd - 1.8) * (vdd < 1.8 ? 1.0815 : 1.2799)}
.nodeset v(xdut.xbias.xrep.rc)={1.54904 + (vdd - 1.8) * (vdd < 1.8 ? 1.1964 : 1.2589)}
.nodeset v(xdut.xbias.xrep.rx)={0.23917 + (vdd - 1.8) * (vdd < 1.8 ? 0.2124 : 0.2587)}
.nodeset v(xdut.xbias.xrep.ry)={0.74345 + (vdd - 1.8) * (vdd < 1.8 ? 0.0218 : 0.0069)}
.nodeset v(xdut.xbias.xrep.rz)={1.16129 + (vdd - 1.8) * (vdd < 1.8 ? -0.8552 : -1.0269)}
.nodeset v(xdut.xgina.cm)={0.86341 + (vdd - 1.8) * (vdd < 1.8 ? 0.0025 : -0.0100)}
.nodeset v(xdut.xgina.kd1)={0.60098 + (vdd - 1.8) * (vdd < 1.8 ? 1.0287 : 1.2256)}
.nodeset v(xdut.xgina.kd2)={0.58594 + (vdd - 1.8) * (vdd < 1.8 ? 1.0292 : 1.2101)}
.nodeset v(xdut.xgina.kt)={0.22113 + (vdd - 1.8) * (vdd < 1.8 ? 0.2312 : 0.2482)}
.nodeset v(xdut.xgina.ld1)={0.69211 + (vdd - 1.8) * (vdd < 1.8 ? -0.1494 : -0.1795)}
.nodeset v(xdut.xgina.ld2)={0.68050 + (vdd - 1.8) * (vdd < 1.8 ? -0.1436 : -0.1884)}
.nodeset v(xdut.xgina.lt)={1.28459 + (vdd - 1.8) * (vdd < 1.8 ? -0.8916 : -1.0723)}
.nodeset v(xdut.xgina.qa)={0.05416 + (vdd - 1.8) * (vdd < 1.8 ? -0.0062 : 0.0049)}
.nodeset v(xdut.xgina.qd)={1.68642 + (vdd - 1.8) * (vdd < 1.8 ? 0.9819 : 0.9707)}
.nodeset v(xdut.xgina.trim)={0.55446 + (vdd - 1.8) * (vdd < 1.8 ? 1.1808 : 1.3979)}
.nodeset v(xdut.xgina.xcmfb_sb)={1.29498 + (vdd - 1.8) * (vdd < 1.8 ? 1.9180 : 2.0885)}
.nodeset v(xdut.xgina.xcmfb_sd)={1.36039 + (vdd - 1.8) * (vdd < 1.8 ? 1.9418 : 2.1183)}
.nodeset v(xdut.xgina.xcmfb_tail)={0.34866 + (vdd - 1.8) * (vdd < 1.8 ? 0.2356 : 0.3033)}
.nodeset v(xdut.xgina.xcmfb_tc)={1.52720 + (vdd - 1.8) * (vdd < 1.8 ? 1.1853 : 1.2467)}
.nodeset v(xdut.xgina.xcmfb_tg)={0.68637 + (vdd - 1.8) * (vdd < 1.8 ? -0.1905 : -0.2448)}
.nodeset v(xdut.xgina.xtcell_ca)={1.54264 + (vdd - 1.8) * (vdd < 1.8 ? 1.1913 : 1.2435)}
.nodeset v(xdut.xgina.xtcell_cb)={1.54264 + (vdd - 1.8) * (vdd < 1.8 ? 1.1913 : 1.2435)}
.nodeset v(xdut.xgina.xtcell_ga)={0.87500 + (vdd - 1.8) * (vdd < 1.8 ? 0.0000 : -0.0000)}
.nodeset v(xdut.xgina.xtcell_gb)={0.87500 + (vdd - 1.8) * (vdd < 1.8 ? 0.0000 : -0.0000)}
.nodeset v(xdut.xgina.xtcell_xa)={0.23841 + (vdd - 1.8) * (vdd < 1.8 ? 0.2095 : 0.2556)}
.nodeset v(xdut.xgina.xtcell_xb)={0.23841 + (vdd - 1.8) * (vdd < 1.8 ? 0.2095 : 0.2556)}
.nodeset v(xdut.xgina.xtcell_ya)={0.74268 + (vdd - 1.8) * (vdd < 1.8 ? 0.0189 : 0.0039)}
.nodeset v(xdut.xgina.xtcell_yb)={0.74268 + (vdd - 1.8) * (vdd < 1.8 ? 0.0189 : 0.0039)}
.nodeset v(xdut.xgina.xtcell_za)={1.16069 + (vdd - 1.8) * (vdd < 1.8 ? -0.8572 : -1.0290)}
.nodeset v(xdut.xgina.xtcell_zb)={1.16069 + (vdd - 1.8) * (vdd < 1.8 ? -0.8572 : -1.0290)}
.nodeset v(xdut.xginb.cm)={0.86341 + (vdd - 1.8) * (vdd < 1.8 ? 0.0025 : -0.0100)}
.nodeset v(xdut.xginb.kd1)={0.60098 + (vdd - 1.8) * (vdd < 1.8 ? 1.0287 : 1.2256)}
.nodeset v(xdut.xginb.kd2)={0.58594 + (vdd - 1.8) * (vdd < 1.8 ? 1.0292 : 1.2101)}
.nodeset v(xdut.xginb.kt)={0.22113 + (vdd - 1.8) * (vdd < 1.8 ? 0.2312 : 0.2482)}
.nodeset v(xdut.xginb.ld1)={0.69211 + (vdd - 1.8) * (vdd < 1.8 ? -0.1494 : -0.1795)}
.nodeset v(xdut.xginb.ld2)={0.68050 + (vdd - 1.8) * (vdd < 1.8 ? -0.1436 : -0.1884)}
.nodeset v(xdut.xginb.lt)={1.28459 + (vdd - 1.8) * (vdd < 1.8 ? -0.8916 : -1.0723)}
.nodeset v(xdut.xginb.qa)={0.05416 + (vdd - 1.8) * (vdd < 1.8 ? -0.0062 : 0.0049)}
.nodeset v(xdut.xginb.qd)={1.68642 + (vdd - 1.8) * (vdd < 1.8 ? 0.9819 : 0.9707)}
.nodeset v(xdut.xginb.trim)={0.55446 + (vdd - 1.8) * (vdd < 1.8 ? 1.1808 : 1.3979)}
.nodeset v(xdut.xginb.xcmfb_sb)={1.29498 + (vdd - 1.8) * (vdd < 1.8 ? 1.9180 : 2.0885)}
.nodeset v(xdut.xginb.xcmfb_sd)={1.36039 + (vdd - 1.8) * (vdd < 1.8 ? 1.9418 : 2.1183)}
.nodeset v(xdut.xginb.xcmfb_tail)={0.34866 + (vdd - 1.8) * (vdd < 1.8 ? 0.2356 : 0.3033)}
.nodeset v(xdut.xginb.xcmfb_tc)={1.52720 + (vdd - 1.8) * (vdd < 1.8 ? 1.1853 : 1.2467)}
.nodeset v(xdut.xginb.xcmfb_tg)={0.68637 + (vdd - 1.8) * (vdd < 1.8 ? -0.1905 : -0.2448)}
.nodeset v(xdut.xginb.xtcell_ca)={1.54264 + (vdd - 1.8) * (vdd < 1.8 ? 1.1913 : 1.2435)}
.nodeset v(xdut.xginb.xtcell_cb)={1.54264 + (vdd - 1.8) * (vdd < 1.8 ? 1.1913 : 1.2435)}
.nodeset v(xdut.xginb.xtcell_ga)={0.87500 + (vdd - 1.8) * (vdd < 1.8 ? 0.0000 : -0.0000)}
.nodeset v(xdut.xginb.xtcell_gb)={0.87500 + (vdd - 1.8) * (vdd < 1.8 ? 0.0000 : -0.0000)}
.nodeset v(xdut.xginb.xtcell_xa)={0.23841 + (vdd - 1.8) * (vdd < 1.8 ? 0.2095 : 0.2556)}
.nodeset v(xdut.xginb.xtcell_xb)={0.23841 + (vdd - 1.8) * (vdd < 1.8 ? 0.2095 : 0.2556)}
.nodeset v(xdut.xginb.xtcell_ya)={0.74268 + (vdd - 1.8) * (vdd < 1.8 ? 0.0189 : 0.0039)}
.nodeset v(xdut.xginb.xtcell_yb)={0.74268 + (vdd - 1.8) * (vdd < 1.8 ? 0.0189 : 0.0039)}
.nodeset v(xdut.xginb.xtcell_za)={1.16069 + (vdd - 1.8) * (vdd < 1.8 ? -0.8572 : -1.0290)}
.nodeset v(xdut.xginb.xtcell_zb)={1.16069 + (vdd - 1.8) * (vdd < 1.8 ? -0.8572 : -1.0290)}
.nodeset v(xdut.xgl.cm)={0.86577 + (vdd - 1.8) * (vdd < 1.8 ? 0.0018 : -0.0063)}
.nodeset v(xdut.xgl.kd1)={0.59936 + (vdd - 1.8) * (vdd < 1.8 ? 1.0291 : 1.2228)}
.nodeset v(xdut.xgl.kd2)={0.58739 + (vdd - 1.8) * (vdd < 1.8 ? 1.0291 : 1.2126)}
.nodeset v(xdut.xgl.kt)={0.22208 + (vdd - 1.8) * (vdd < 1.8 ? 0.2310 : 0.2498)}
.nodeset v(xdut.xgl.ld1)={0.69098 + (vdd - 1.8) * (vdd < 1.8 ? -0.1486 : -0.1811)}
.nodeset v(xdut.xgl.ld2)={0.68173 + (vdd - 1.8) * (vdd < 1.8 ? -0.1442 : -0.1865)}
.nodeset v(xdut.xgl.lt)={1.28578 + (vdd - 1.8) * (vdd < 1.8 ? -0.8919 : -1.0705)}
.nodeset v(xdut.xgl.qa)={0.05536 + (vdd - 1.8) * (vdd < 1.8 ? -0.0064 : 0.0071)}
.nodeset v(xdut.xgl.qd)={1.68888 + (vdd - 1.8) * (vdd < 1.8 ? 0.9812 : 0.9747)}
.nodeset v(xdut.xgl.trim)={0.57010 + (vdd - 1.8) * (vdd < 1.8 ? 1.1757 : 1.4098)}
.nodeset v(xdut.xgl.xcmfb_sb)={1.29696 + (vdd - 1.8) * (vdd < 1.8 ? 1.9182 : 2.0912)}
.nodeset v(xdut.xgl.xcmfb_sd)={1.35312 + (vdd - 1.8) * (vdd < 1.8 ? 1.9416 : 2.1126)}
.nodeset v(xdut.xgl.xcmfb_tail)={0.34954 + (vdd - 1.8) * (vdd < 1.8 ? 0.2354 : 0.3046)}
.nodeset v(xdut.xgl.xcmfb_tc)={1.52720 + (vdd - 1.8) * (vdd < 1.8 ? 1.1853 : 1.2467)}
.nodeset v(xdut.xgl.xcmfb_tg)={0.68637 + (vdd - 1.8) * (vdd < 1.8 ? -0.1905 : -0.2448)}
.nodeset v(xdut.xgl.xtcell_ca)={1.54080 + (vdd - 1.8) * (vdd < 1.8 ? 1.1920 : 1.2428)}
.nodeset v(xdut.xgl.xtcell_cb)={1.54080 + (vdd - 1.8) * (vdd < 1.8 ? 1.1920 : 1.2428)}
.nodeset v(xdut.xgl.xtcell_ga)={0.86577 + (vdd - 1.8) * (vdd < 1.8 ? 0.0018 : -0.0063)}
.nodeset v(xdut.xgl.xtcell_gb)={0.86577 + (vdd - 1.8) * (vdd < 1.8 ? 0.0018 : -0.0063)}
.nodeset v(xdut.xgl.xtcell_xa)={0.23469 + (vdd - 1.8) * (vdd < 1.8 ? 0.2096 : 0.2533)}
.nodeset v(xdut.xgl.xtcell_xb)={0.23469 + (vdd - 1.8) * (vdd < 1.8 ? 0.2096 : 0.2533)}
.nodeset v(xdut.xgl.xtcell_ya)={0.73893 + (vdd - 1.8) * (vdd < 1.8 ? 0.0189 : 0.0016)}
.nodeset v(xdut.xgl.xtcell_yb)={0.73893 + (vdd - 1.8) * (vdd < 1.8 ? 0.0189 : 0.0016)}
.nodeset v(xdut.xgl.xtcell_za)={1.15774 + (vdd - 1.8) * (vdd < 1.8 ? -0.8575 : -1.0311)}
.nodeset v(xdut.xgl.xtcell_zb)={1.15774 + (vdd - 1.8) * (vdd < 1.8 ? -0.8575 : -1.0311)}
.nodeset v(xdut.xgs.cm)={0.86341 + (vdd - 1.8) * (vdd < 1.8 ? 0.0025 : -0.0100)}
.nodeset v(xdut.xgs.kd1)={0.60098 + (vdd - 1.8) * (vdd < 1.8 ? 1.0287 : 1.2256)}
.nodeset v(xdut.xgs.kd2)={0.58594 + (vdd - 1.8) * (vdd < 1.8 ? 1.0292 : 1.2101)}
.nodeset v(xdut.xgs.kt)={0.22113 + (vdd - 1.8) * (vdd < 1.8 ? 0.2312 : 0.2482)}
.nodeset v(xdut.xgs.ld1)={0.69211 + (vdd - 1.8) * (vdd < 1.8 ? -0.1494 : -0.1795)}
.nodeset v(xdut.xgs.ld2)={0.68050 + (vdd - 1.8) * (vdd < 1.8 ? -0.1436 : -0.1884)}
.nodeset v(xdut.xgs.lt)={1.28459 + (vdd - 1.8) * (vdd < 1.8 ? -0.8916 : -1.0723)}
.nodeset v(xdut.xgs.qa)={0.05416 + (vdd - 1.8) * (vdd < 1.8 ? -0.0062 : 0.0049)}
.nodeset v(xdut.xgs.qd)={1.68642 + (vdd - 1.8) * (vdd < 1.8 ? 0.9819 : 0.9707)}
.nodeset v(xdut.xgs.trim)={0.55446 + (vdd - 1.8) * (vdd < 1.8 ? 1.1808 : 1.3979)}
.nodeset v(xdut.xgs.xcmfb_sb)={1.29498 + (vdd - 1.8) * (vdd < 1.8 ? 1.9180 : 2.0885)}
.nodeset v(xdut.xgs.xcmfb_sd)={1.36039 + (vdd - 1.8) * (vdd < 1.8 ? 1.9418 : 2.1183)}
.nodeset v(xdut.xgs.xcmfb_tail)={0.34866 + (vdd - 1.8) * (vdd < 1.8 ? 0.2356 : 0.3033)}
.nodeset v(xdut.xgs.xcmfb_tc)={1.52720 + (vdd - 1.8) * (vdd < 1.8 ? 1.1853 : 1.2467)}
.nodeset v(xdut.xgs.xcmfb_tg)={0.68637 + (vdd - 1.8) * (vdd < 1.8 ? -0.1905 : -0.2448)}
.nodeset v(xdut.xgs.xtcell_ca)={1.54264 + (vdd - 1.8) * (vdd < 1.8 ? 1.1913 : 1.2435)}
.nodeset v(xdut.xgs.xtcell_cb)={1.54264 + (vdd - 1.8) * (vdd < 1.8 ? 1.1913 : 1.2435)}
.nodeset v(xdut.xgs.xtcell_ga)={0.86341 + (vdd - 1.8) * (vdd < 1.8 ? 0.0025 : -0.0100)}
.nodeset v(xdut.xgs.xtcell_gb)={0.86341 + (vdd - 1.8) * (vdd < 1.8 ? 0.0025 : -0.0100)}
.nodeset v(xdut.xgs.xtcell_xa)={0.23373 + (vdd - 1.8) * (vdd < 1.8 ? 0.2097 : 0.2519)}
.nodeset v(xdut.xgs.xtcell_xb)={0.23373 + (vdd - 1.8) * (vdd < 1.8 ? 0.2097 : 0.2519)}
.nodeset v(xdut.xgs.xtcell_ya)={0.73796 + (vdd - 1.8) * (vdd < 1.8 ? 0.0190 : 0.0002)}
.nodeset v(xdut.xgs.xtcell_yb)={0.73796 + (vdd - 1.8) * (vdd < 1.8 ? 0.0190 : 0.0002)}
.nodeset v(xdut.xgs.xtcell_za)={1.15697 + (vdd - 1.8) * (vdd < 1.8 ? -0.8575 : -1.0323)}
.nodeset v(xdut.xgs.xtcell_zb)={1.15697 + (vdd - 1.8) * (vdd < 1.8 ? -0.8575 : -1.0323)}
.nodeset v(xdut.xvcbuf.cz)={0.63558 + (vdd - 1.8) * (vdd < 1.8 ? -0.1387 : -0.1805)}
.nodeset v(xdut.xvcbuf.d1)={1.51076 + (vdd - 1.8) * (vdd < 1.8 ? 1.2002 : 1.2311)}
.nodeset v(xdut.xvcbuf.d2)={1.51089 + (vdd - 1.8) * (vdd < 1.8 ? 1.2002 : 1.2312)}
.nodeset v(xdut.xvcbuf.n1)={0.62899 + (vdd - 1.8) * (vdd < 1.8 ? -0.1410 : -0.1932)}
.nodeset v(xdut.xvcbuf.o1)={0.63558 + (vdd - 1.8) * (vdd < 1.8 ? -0.1387 : -0.1805)}
.nodeset v(xdut.xvcbuf.pb)={0.72599 + (vdd - 1.8) * (vdd < 1.8 ? 1.0298 : 1.2265)}
.nodeset v(xdut.xvcbuf.pc)={0.95562 + (vdd - 1.8) * (vdd < 1.8 ? 2.1190 : 2.3300)}
.nodeset v(xdut.xvcbuf.rc)={1.51963 + (vdd - 1.8) * (vdd < 1.8 ? 1.2371 : 1.2700)}
.nodeset v(xdut.xvcbuf.tail)={0.65136 + (vdd - 1.8) * (vdd < 1.8 ? 0.2778 : 0.3563)}
.nodeset v(xdut.xvcbufi.cz)={0.63558 + (vdd - 1.8) * (vdd < 1.8 ? -0.1387 : -0.1805)}
.nodeset v(xdut.xvcbufi.d1)={1.51416 + (vdd - 1.8) * (vdd < 1.8 ? 1.1911 : 1.2209)}
.nodeset v(xdut.xvcbufi.d2)={1.51421 + (vdd - 1.8) * (vdd < 1.8 ? 1.1914 : 1.2213)}
.nodeset v(xdut.xvcbufi.ib)={0.67532 + (vdd - 1.8) * (vdd < 1.8 ? -0.1553 : -0.1932)}
.nodeset v(xdut.xvcbufi.n1)={0.63253 + (vdd - 1.8) * (vdd < 1.8 ? -0.1524 : -0.2039)}
.nodeset v(xdut.xvcbufi.o1)={0.63558 + (vdd - 1.8) * (vdd < 1.8 ? -0.1387 : -0.1805)}
.nodeset v(xdut.xvcbufi.pb)={0.72599 + (vdd - 1.8) * (vdd < 1.8 ? 1.0298 : 1.2265)}
.nodeset v(xdut.xvcbufi.pc)={0.95562 + (vdd - 1.8) * (vdd < 1.8 ? 2.1190 : 2.3300)}
.nodeset v(xdut.xvcbufi.rc)={1.51963 + (vdd - 1.8) * (vdd < 1.8 ? 1.2371 : 1.2700)}
.nodeset v(xdut.xvcbufi.tail)={0.65147 + (vdd - 1.8) * (vdd < 1.8 ? 0.2774 : 0.3559)}
.nodeset v(xdut.xvcbufi.tl1)={0.77686 + (vdd - 1.8) * (vdd < 1.8 ? 0.2816 : 0.3593)}
.nodeset v(xdut.xvcbufi.tl2)={0.77686 + (vdd - 1.8) * (vdd < 1.8 ? 0.2816 : 0.3593)}
