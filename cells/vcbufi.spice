* ----------------------------------------------------------------------------
* vcbufi.spice  Vc buffer of the input units, follows the input CM
* ----------------------------------------------------------------------------
* Junctions assume shared diffusion between fingers of total width W:
* ad = as = 0.29*W*(nf+1)/(2*nf), pd = ps = (0.29 + W/nf)*(nf+1).

.subckt vcbufi vc fb vcbi inp inn vcm bp vdd vss

* ---------------------------------------------------------------- bias -----
xmiv   ib   bp   vdd  vdd  sky130_fd_pr__pfet_01v8     w=18  l=4   nf=1  ad=5.22  as=5.22  pd=36.58 ps=36.58   $ 10 uA, as xmivc in bias
xmib   ib   ib   vss  vss  sky130_fd_pr__nfet_01v8     w=10  l=2   nf=2  ad=2.175 as=2.175 pd=15.87 ps=15.87   $ ib diode, two 5 uA units
xmtail tail ib   vss  vss  sky130_fd_pr__nfet_01v8     w=5   l=2   nf=1  ad=1.45  as=1.45  pd=10.58 ps=10.58   $ 5 uA tail, L=2 for CMRR
xmtl1  tl1  ib   vss  vss  sky130_fd_pr__nfet_01v8     w=2.5 l=2   nf=1  ad=0.725 as=0.725 pd=5.58  ps=5.58    $ 2.5 uA, half tail
xmtl2  tl2  ib   vss  vss  sky130_fd_pr__nfet_01v8     w=2.5 l=2   nf=1  ad=0.725 as=0.725 pd=5.58  ps=5.58    $ 2.5 uA, half tail
xmnp   pb   ib   vss  vss  sky130_fd_pr__nfet_01v8     w=5   l=2   nf=1  ad=1.45  as=1.45  pd=10.58 ps=10.58   $ 5 uA into pb diode
xmnc   pc   ib   vss  vss  sky130_fd_pr__nfet_01v8     w=5   l=2   nf=1  ad=1.45  as=1.45  pd=10.58 ps=10.58   $ 5 uA into pc diode
xmpb   pb   pb   vdd  vdd  sky130_fd_pr__pfet_01v8     w=16  l=1   nf=2  ad=3.48  as=3.48  pd=24.87 ps=24.87   $ source unit, gm/ID near 15
xmpc   pc   pc   rc   vdd  sky130_fd_pr__pfet_01v8_lvt w=32  l=1   nf=4  ad=5.80  as=5.80  pd=41.45 ps=41.45   $ twice the cascode, same density
xrc    vdd  rc   vss       sky130_fd_pr__res_high_po_0p35 l=55                                               $ 0.28 V across the folded sources

* ---------------------------------------------------------------- input pairs
* The output settles where (vc - fb) + ((inp + inn)/2 - vcm) is zero, so vcbi
* follows vc shifted by the input common mode. The two half pairs each see
* one input, so the differential signal cancels at the folded nodes.
xmin1  d1   fb   tail vss  sky130_fd_pr__nfet_03v3_nvt w=8   l=0.9 nf=2  ad=1.74  as=1.74  pd=12.87 ps=12.87   $ as in vcbuf
xmin2  d2   vc   tail vss  sky130_fd_pr__nfet_03v3_nvt w=8   l=0.9 nf=2  ad=1.74  as=1.74  pd=12.87 ps=12.87   $ matches xmin1
xmca   d1   vcm  tl1  vss  sky130_fd_pr__nfet_03v3_nvt w=4   l=0.9 nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58    $ half the width at half the current, half the gm
xmcb   d2   inp  tl1  vss  sky130_fd_pr__nfet_03v3_nvt w=4   l=0.9 nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58    $ matches xmca
xmcc   d1   vcm  tl2  vss  sky130_fd_pr__nfet_03v3_nvt w=4   l=0.9 nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58    $ matches xmca
xmcd   d2   inn  tl2  vss  sky130_fd_pr__nfet_03v3_nvt w=4   l=0.9 nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58    $ matches xmca

* ---------------------------------------------------------------- folded stage
xmsrc1 d1   pb   vdd  vdd  sky130_fd_pr__pfet_01v8     w=24  l=1   nf=3  ad=4.64  as=4.64  pd=33.16 ps=33.16   $ 7.5 uA, 5 uA into the pairs
xmsrc2 d2   pb   vdd  vdd  sky130_fd_pr__pfet_01v8     w=24  l=1   nf=3  ad=4.64  as=4.64  pd=33.16 ps=33.16   $ matches xmsrc1
xmcas1 n1   pc   d1   vdd  sky130_fd_pr__pfet_01v8_lvt w=16  l=1   nf=2  ad=3.48  as=3.48  pd=24.87 ps=24.87   $ 2.5 uA, L=1 for output resistance
xmcas2 o1   pc   d2   vdd  sky130_fd_pr__pfet_01v8_lvt w=16  l=1   nf=2  ad=3.48  as=3.48  pd=24.87 ps=24.87   $ matches xmcas1
xmld1  n1   n1   vss  vss  sky130_fd_pr__nfet_01v8     w=5   l=2   nf=1  ad=1.45  as=1.45  pd=10.58 ps=10.58   $ mirror diode, L=2 for gain
xmld2  o1   n1   vss  vss  sky130_fd_pr__nfet_01v8     w=5   l=2   nf=1  ad=1.45  as=1.45  pd=10.58 ps=10.58   $ mirror output

* ---------------------------------------------------------------- output stage
xmout  vcbi o1   vss  vss  sky130_fd_pr__nfet_01v8     w=40  l=1   nf=4  ad=7.25  as=7.25  pd=51.45 ps=51.45   $ as in vcbuf
xmsrc3 vcbi pb   vdd  vdd  sky130_fd_pr__pfet_01v8     w=96  l=1   nf=12 ad=15.08 as=15.08 pd=107.8 ps=107.8   $ six source units, 30 uA

* ---------------------------------------------------------------- compensation
xrz    o1   cz   vss       sky130_fd_pr__res_high_po_0p69 l=12                                               $ 6.2 kohm, zero near 4 GBW
xcc    cz   vcbi           sky130_fd_pr__cap_mim_m3_1 w=63 l=63                                              $ 7.9 pF, bottom plate on vcbi

* estimated wire loads
cw1    o1   vss  20f
cw2    d1   vss  10f
cw3    d2   vss  10f
cwo    vcbi vss  1p

.ends vcbufi
