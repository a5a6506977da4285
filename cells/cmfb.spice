* ----------------------------------------------------------------------------
* cmfb.spice  output common-mode sense and trim amplifier
* ----------------------------------------------------------------------------
* Junction estimate for nf fingers of total width W: ad = as = 0.29*W*(nf+1)/(2*nf),
* pd = ps = (0.29 + W/nf)*(nf+1).

.subckt cmfb outp outn tap cm vcm trim bn bp bl bc vdd vss

* ---------------------------------------------------------------- sense
* The capacitors hold the divider flat above 0.4 MHz, so the sense has no
* pole in band.
xrcmp   outp  tap   vss         sky130_fd_pr__res_high_po_0p35 l=1000                                                $ 1 MOhm
xrcmn   outn  tap   vss         sky130_fd_pr__res_high_po_0p35 l=1000                                                $ 1 MOhm
xccmp   outp  tap                sky130_fd_pr__cap_mim_m3_1 w=10 l=10                                                $ 0.2 pF against about 0.1 pF at the tap
xccmn   outn  tap                sky130_fd_pr__cap_mim_m3_1 w=10 l=10                                                $ 0.2 pF

* ---------------------------------------------------------------- tail
* Nine load units copy 0.9 I1 from bl, so the trim range follows I1.
xmtref  tc    bl    vdd   vdd   sky130_fd_pr__pfet_01v8     w=36  l=4    nf=9  ad=5.8   as=5.8   pd=42.9  ps=42.9  $ nine load units, 0.9 I1
xmtcas  tg    bc    tc    vdd   sky130_fd_pr__pfet_01v8     w=7.5 l=0.5  nf=1  ad=2.175 as=2.175 pd=15.58 ps=15.58 $ cascode, as in tcell
xmtd    tg    tg    vss   vss   sky130_fd_pr__nfet_01v8     w=12  l=2    nf=4  ad=2.175 as=2.175 pd=16.45 ps=16.45 $ tail mirror diode
xmtail  tail  tg    vss   vss   sky130_fd_pr__nfet_01v8     w=12  l=2    nf=4  ad=2.175 as=2.175 pd=16.45 ps=16.45 $ 0.9 I1 tail

* ---------------------------------------------------------------- amplifier
* Each diode carries a cross-coupled half-size device, which raises the CM
* gain threefold while the trim current stays within 0 to 0.6 I1 around its
* 0.3 I1 nominal. Each tcell half copies the trim diode onto its fixed 0.7 I1.
* A high tap starves the trim line. A plain diode load gave about 50 uS per
* output, too little to hold the positive CM loop of the gyrator.
xmin1   sd    cm    tail  vss   sky130_fd_pr__nfet_01v8_lvt w=18  l=1    nf=4  ad=3.263 as=3.263 pd=23.95 ps=23.95 $ gm/ID near 20 for CM gain
xmin2   trim  vcm   tail  vss   sky130_fd_pr__nfet_01v8_lvt w=18  l=1    nf=4  ad=3.263 as=3.263 pd=23.95 ps=23.95 $ matches xmin1
xmsd    sd    sd    vdd   vdd   sky130_fd_pr__pfet_01v8     w=8   l=2    nf=2  ad=1.74  as=1.74  pd=12.87 ps=12.87 $ balances the drains of the pair
xmxa    sd    trim  vdd   vdd   sky130_fd_pr__pfet_01v8     w=4   l=2    nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58  $ half a diode, cross-coupled
xmtrd   trim  trim  vdd   vdd   sky130_fd_pr__pfet_01v8     w=8   l=2    nf=2  ad=1.74  as=1.74  pd=12.87 ps=12.87 $ as xmtrma
xmxb    trim  sd    vdd   vdd   sky130_fd_pr__pfet_01v8     w=4   l=2    nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58  $ matches xmxa

* estimated wire loads
cwtap   tap   vss   10f
cwtrim  trim  vss   20f

.ends cmfb
