* ----------------------------------------------------------------------------
* tcell.spice  composite-II transconductor with cascoded loads
* ----------------------------------------------------------------------------
* Junction estimate for nf fingers of total width W: ad = as = 0.29*W*(nf+1)/(2*nf),
* pd = ps = (0.29 + W/nf)*(nf+1).

.subckt tcell inp inn outp outn vcb trim bn bp bl bc vdd vss

* ---------------------------------------------------------------- half a, input inp
* A wide P1 and the W/L = 800 P2 put 130 uS near vcb = 0.74 V at tt, so gm
* has room at both ends of the 0.4 to 1.2 V range.
xmsrca  za    bp    vdd   vdd   sky130_fd_pr__pfet_01v8     w=182   l=4    nf=10 ad=29.03  as=29.03  pd=203.4  ps=203.4  $ 100 uA at gm/ID 7.5 for noise, 4.55 bp diodes, L = 4 for offset
xmp2a   ya    ya    za    za    sky130_fd_pr__pfet_01v8_lvt w=800   l=1    nf=80 ad=117.4  as=117.4  pd=833.5  ps=833.5  $ diode near gm/ID 16, K sets the Vc centre, 800 um2 for offset
xmn2a   ya    ya    xa    vss   sky130_fd_pr__nfet_01v8_lvt w=560   l=0.7  nf=56 ad=82.65  as=82.65  pd=586.5  ps=586.5  $ diode near gm/ID 24, weak inversion, 392 um2 for offset
xmsnka  xa    bn    vss   vss   sky130_fd_pr__nfet_01v8     w=320   l=8    nf=16 ad=49.3   as=49.3   pd=344.9  ps=344.9  $ 100 uA at gm/ID 13, five bias diodes, L = 8 for offset
xmn1a   outn  ga    xa    vss   sky130_fd_pr__nfet_01v8_lvt w=34    l=5.1  nf=4  ad=6.162  as=6.162  pd=43.95  ps=43.95  $ gm/ID near 11, 173 um2 for offset, long for output resistance
xmp1a   vss   vcb   za    za    sky130_fd_pr__pfet_01v8_lvt w=800   l=1.33 nf=50 ad=118.3  as=118.3  pd=830.8  ps=830.8  $ near weak inversion, its width lifts the tuned Vc, 1064 um2 for offset

* ---------------------------------------------------------------- half b, input inn
xmsrcb  zb    bp    vdd   vdd   sky130_fd_pr__pfet_01v8     w=182   l=4    nf=10 ad=29.03  as=29.03  pd=203.4  ps=203.4  $ matches xmsrca
xmp2b   yb    yb    zb    zb    sky130_fd_pr__pfet_01v8_lvt w=800   l=1    nf=80 ad=117.4  as=117.4  pd=833.5  ps=833.5  $ matches xmp2a
xmn2b   yb    yb    xb    vss   sky130_fd_pr__nfet_01v8_lvt w=560   l=0.7  nf=56 ad=82.65  as=82.65  pd=586.5  ps=586.5  $ matches xmn2a
xmsnkb  xb    bn    vss   vss   sky130_fd_pr__nfet_01v8     w=320   l=8    nf=16 ad=49.3   as=49.3   pd=344.9  ps=344.9  $ matches xmsnka
xmn1b   outp  gb    xb    vss   sky130_fd_pr__nfet_01v8_lvt w=34    l=5.1  nf=4  ad=6.162  as=6.162  pd=43.95  ps=43.95  $ matches xmn1a
xmp1b   vss   vcb   zb    zb    sky130_fd_pr__pfet_01v8_lvt w=800   l=1.33 nf=50 ad=118.3  as=118.3  pd=830.8  ps=830.8  $ matches xmp1a

* ---------------------------------------------------------------- gate lag
* The gate resistors and the N1 gate capacitance give a lag that cancels the
* lead from z and from the finite node gain at 5 MHz.
xrga    inp   ga    vss         sky130_fd_pr__res_high_po_0p35 l=3.0                                                 $ 3.6 kOhm, lag centres the phase near -0.5 deg
xrgb    inn   gb    vss         sky130_fd_pr__res_high_po_0p35 l=3.0                                                 $ matches xrga

* ---------------------------------------------------------------- loads
* Load unit is pfet_01v8 w=6 l=6, a tenth of I1 on bl. Seven units are fixed,
* and the trim device copies the trim diode of the CMFB.
xmfixa  ca    bl    vdd   vdd   sky130_fd_pr__pfet_01v8     w=42    l=6    nf=7  ad=6.96   as=6.96   pd=50.32  ps=50.32  $ 0.7 I1, gm/ID near 7 for noise, L = 6 for offset
xmtrma  ca    trim  vdd   vdd   sky130_fd_pr__pfet_01v8     w=3     l=1.5  nf=3  ad=0.58   as=0.58   pd=5.16   ps=5.16   $ 0 to 0.7 I1 from the CMFB, L = 1.5 trades offset for the trim pole
xmcasa  outn  bc    ca    vdd   sky130_fd_pr__pfet_01v8     w=10  l=0.5  nf=2  ad=2.175 as=2.175 pd=15.87 ps=15.87 $ cascode, small drain at the output
xmfixb  cb    bl    vdd   vdd   sky130_fd_pr__pfet_01v8     w=42    l=6    nf=7  ad=6.96   as=6.96   pd=50.32  ps=50.32  $ matches xmfixa
xmtrmb  cb    trim  vdd   vdd   sky130_fd_pr__pfet_01v8     w=3     l=1.5  nf=3  ad=0.58   as=0.58   pd=5.16   ps=5.16   $ matches xmtrma
xmcasb  outp  bc    cb    vdd   sky130_fd_pr__pfet_01v8     w=10  l=0.5  nf=2  ad=2.175 as=2.175 pd=15.87 ps=15.87 $ matches xmcasa

.ends tcell
