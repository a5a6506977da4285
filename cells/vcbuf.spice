* ----------------------------------------------------------------------------
* vcbuf.spice  Vc buffer, folded two-stage Miller follower
* ----------------------------------------------------------------------------
* Junctions assume shared diffusion between fingers of total width W:
* ad = as = 0.29*W*(nf+1)/(2*nf), pd = ps = (0.29 + W/nf)*(nf+1).

.subckt vcbuf vc fb vcb ib vdd vss

* ---------------------------------------------------------------- bias -----
xmib   ib   ib   vss  vss  sky130_fd_pr__nfet_01v8     w=10  l=2   nf=2  ad=2.175 as=2.175 pd=15.87 ps=15.87   $ ib diode, two 5 uA units
xmtail tail ib   vss  vss  sky130_fd_pr__nfet_01v8     w=5   l=2   nf=1  ad=1.45  as=1.45  pd=10.58 ps=10.58   $ 5 uA tail, L=2 for CMRR
xmnp   pb   ib   vss  vss  sky130_fd_pr__nfet_01v8     w=5   l=2   nf=1  ad=1.45  as=1.45  pd=10.58 ps=10.58   $ 5 uA into pb diode
xmnc   pc   ib   vss  vss  sky130_fd_pr__nfet_01v8     w=5   l=2   nf=1  ad=1.45  as=1.45  pd=10.58 ps=10.58   $ 5 uA into pc diode
xmpb   pb   pb   vdd  vdd  sky130_fd_pr__pfet_01v8     w=16  l=1   nf=2  ad=3.48  as=3.48  pd=24.87 ps=24.87   $ source unit, gm/ID near 15
xmpc   pc   pc   rc   vdd  sky130_fd_pr__pfet_01v8_lvt w=32  l=1   nf=4  ad=5.80  as=5.80  pd=41.45 ps=41.45   $ twice the cascode, same density
xrc    vdd  rc   vss       sky130_fd_pr__res_high_po_0p35 l=55                                               $ 0.28 V across the folded sources

* ---------------------------------------------------------------- input pair
* Native devices keep the tail above ground at vc = 0.4 V and the folded
* drains keep them saturated at vc = 1.2 V with the slow cold supply.
xmin1  d1   fb   tail vss  sky130_fd_pr__nfet_03v3_nvt w=8   l=0.9 nf=2  ad=1.74  as=1.74  pd=12.87 ps=12.87   $ weak inversion, low VGS
xmin2  d2   vc   tail vss  sky130_fd_pr__nfet_03v3_nvt w=8   l=0.9 nf=2  ad=1.74  as=1.74  pd=12.87 ps=12.87   $ matches xmin1

* ---------------------------------------------------------------- folded stage
xmsrc1 d1   pb   vdd  vdd  sky130_fd_pr__pfet_01v8     w=16  l=1   nf=2  ad=3.48  as=3.48  pd=24.87 ps=24.87   $ 5 uA, half into the pair
xmsrc2 d2   pb   vdd  vdd  sky130_fd_pr__pfet_01v8     w=16  l=1   nf=2  ad=3.48  as=3.48  pd=24.87 ps=24.87   $ matches xmsrc1
xmcas1 n1   pc   d1   vdd  sky130_fd_pr__pfet_01v8_lvt w=16  l=1   nf=2  ad=3.48  as=3.48  pd=24.87 ps=24.87   $ 2.5 uA, L=1 for output resistance
xmcas2 o1   pc   d2   vdd  sky130_fd_pr__pfet_01v8_lvt w=16  l=1   nf=2  ad=3.48  as=3.48  pd=24.87 ps=24.87   $ matches xmcas1
xmld1  n1   n1   vss  vss  sky130_fd_pr__nfet_01v8     w=5   l=2   nf=1  ad=1.45  as=1.45  pd=10.58 ps=10.58   $ mirror diode, L=2 for gain
xmld2  o1   n1   vss  vss  sky130_fd_pr__nfet_01v8     w=5   l=2   nf=1  ad=1.45  as=1.45  pd=10.58 ps=10.58   $ mirror output

* ---------------------------------------------------------------- output stage
xmout  vcb  o1   vss  vss  sky130_fd_pr__nfet_01v8     w=40  l=1   nf=4  ad=7.25  as=7.25  pd=51.45 ps=51.45   $ 0.53 mS, load pole above the GBW
xmsrc3 vcb  pb   vdd  vdd  sky130_fd_pr__pfet_01v8     w=96  l=1   nf=12 ad=15.08 as=15.08 pd=107.8 ps=107.8   $ six source units, 30 uA

* ---------------------------------------------------------------- compensation
xrz    o1   cz   vss       sky130_fd_pr__res_high_po_0p69 l=12                                               $ 6.2 kohm, zero near 4 GBW
xcc    cz   vcb            sky130_fd_pr__cap_mim_m3_1 w=63 l=63                                              $ 7.9 pF, bottom plate on vcb

* estimated wire loads
cw1    o1   vss  20f
cw2    d1   vss  10f
cw3    d2   vss  10f

.ends vcbuf
