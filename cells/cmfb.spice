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
xccmp   outp  tap                sky130_fd_pr__cap_mim_m3_1 w=14 l=14                                                $ 0.39 pF, lead at the sense for the node 2 CM loop at ff_hot
xccmn   outn  tap                sky130_fd_pr__cap_mim_m3_1 w=14 l=14                                                $ 0.39 pF

* ---------------------------------------------------------------- tail and top
xmtref  tc    bl    vdd   vdd   sky130_fd_pr__pfet_01v8     w=12    l=6    nf=2  ad=2.61   as=2.61   pd=18.87  ps=18.87  $ two load units, 0.2 I1
xmtcas  tg    bc    tc    vdd   sky130_fd_pr__pfet_01v8     w=2   l=0.5  nf=1  ad=0.58  as=0.58  pd=4.58  ps=4.58  $ cascode at tcell density
xmtd    tg    tg    vss   vss   sky130_fd_pr__nfet_01v8     w=4   l=2    nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58  $ mirror diode
xmtail  tail  tg    vss   vss   sky130_fd_pr__nfet_01v8     w=12  l=2    nf=3  ad=2.32  as=2.32  pd=17.16 ps=17.16 $ 0.6 I1 tail
xmtop   trim  tg    vss   vss   sky130_fd_pr__nfet_01v8     w=14  l=2    nf=4  ad=2.538 as=2.538 pd=18.95 ps=18.95 $ 0.7 I1, top of the trim range; the 0.1 I1 above the trim diode's share speeds sd

* ---------------------------------------------------------------- amplifier
* xmoff takes the first 0.2 I1 of the tap side, and xmcp returns three times
* the rest against xmtop. The trim diode then spans 0 to 0.7 I1 while the tap
* moves about 30 mV, three times the gain of a plain pair of that span. The
* gm_core clamps take over beyond about 0.1 V above and 65 mV below vcm. Near
* balance at vcm xmcp returns about 0.3 I1 and the trim diode takes the other
* 0.4 I1.
xmin1   sd    cm    tail  vss   sky130_fd_pr__nfet_01v8_lvt w=30  l=0.5  nf=6  ad=5.075 as=5.075 pd=37.03 ps=37.03 $ weak inversion, gm/ID near 23
xmin2   sb    vcm   tail  vss   sky130_fd_pr__nfet_01v8_lvt w=30  l=0.5  nf=6  ad=5.075 as=5.075 pd=37.03 ps=37.03 $ matches xmin1
xmoff   sd    bl    vdd   vdd   sky130_fd_pr__pfet_01v8     w=3.2   l=2    nf=1  ad=0.928  as=0.928  pd=6.98   ps=6.98   $ 0.2 I1 dead zone, the pair near balance at vcm; short, so sd keeps its pole
xmsd    sd    sd    vdd   vdd   sky130_fd_pr__pfet_01v8_lvt w=4   l=0.5  nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58  $ LVT keeps the pair out of triode at ss_cold
xmcp    trim  sd    vdd   vdd   sky130_fd_pr__pfet_01v8_lvt w=12  l=0.5  nf=3  ad=2.32  as=2.32  pd=17.16 ps=17.16 $ three times xmsd, crossover below the sd pole
xmsb    sb    sb    vdd   vdd   sky130_fd_pr__pfet_01v8_lvt w=8   l=0.5  nf=2  ad=1.74  as=1.74  pd=12.87 ps=12.87 $ balances the drains of the pair
xmtrd   trim  trim  vdd   vdd   sky130_fd_pr__pfet_01v8     w=3     l=1.5  nf=3  ad=0.58   as=0.58   pd=5.16   ps=5.16   $ matches xmtrma

.ends cmfb
