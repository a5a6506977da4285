* ----------------------------------------------------------------------------
* tcell.spice  composite-II transconductor with cascoded loads
* ----------------------------------------------------------------------------
* Junction estimate for nf fingers of total width W: ad = as = 0.29*W*(nf+1)/(2*nf),
* pd = ps = (0.29 + W/nf)*(nf+1).

.subckt tcell inp inn outp outn vcb trim bn bp bl bc vdd vss

* ---------------------------------------------------------------- half a, input inp
* A wide P1 and the L = 0.5 P2 put 130 uS near vcb = 0.74 V at tt, so gm
* has room at both ends of the 0.4 to 1.2 V range.
xmsrca  za    bp    vdd   vdd   sky130_fd_pr__pfet_01v8     w=200 l=4    nf=10 ad=31.9  as=31.9  pd=223.2 ps=223.2 $ 110 uA at gm/ID 7.5 for noise, L = 4 for offset
xmp2a   ya    ya    za    za    sky130_fd_pr__pfet_01v8_lvt w=400 l=0.5  nf=40 ad=59.45 as=59.45 pd=421.9 ps=421.9 $ diode near gm/ID 15, K sets the Vc centre
xmn2a   ya    ya    xa    vss   sky130_fd_pr__nfet_01v8_lvt w=400 l=0.5  nf=40 ad=59.45 as=59.45 pd=421.9 ps=421.9 $ diode near gm/ID 23, weak inversion
xmsnka  xa    bn    vss   vss   sky130_fd_pr__nfet_01v8     w=176 l=4    nf=8  ad=28.71 as=28.71 pd=200.6 ps=200.6 $ 110 uA at gm/ID 13, eleven bias diodes, L = 4 for offset
xmn1a   outn  ga    xa    vss   sky130_fd_pr__nfet_01v8_lvt w=20  l=3    nf=4  ad=3.625 as=3.625 pd=26.45 ps=26.45 $ gm/ID near 11.5, L=3 for output resistance
xmp1a   vss   vcb   za    za    sky130_fd_pr__pfet_01v8_lvt w=360 l=1    nf=36 ad=53.65 as=53.65 pd=380.7 ps=380.7 $ near weak inversion, low VSG lifts the tuned Vc

* ---------------------------------------------------------------- half b, input inn
xmsrcb  zb    bp    vdd   vdd   sky130_fd_pr__pfet_01v8     w=200 l=4    nf=10 ad=31.9  as=31.9  pd=223.2 ps=223.2 $ matches xmsrca
xmp2b   yb    yb    zb    zb    sky130_fd_pr__pfet_01v8_lvt w=400 l=0.5  nf=40 ad=59.45 as=59.45 pd=421.9 ps=421.9 $ matches xmp2a
xmn2b   yb    yb    xb    vss   sky130_fd_pr__nfet_01v8_lvt w=400 l=0.5  nf=40 ad=59.45 as=59.45 pd=421.9 ps=421.9 $ matches xmn2a
xmsnkb  xb    bn    vss   vss   sky130_fd_pr__nfet_01v8     w=176 l=4    nf=8  ad=28.71 as=28.71 pd=200.6 ps=200.6 $ matches xmsnka
xmn1b   outp  gb    xb    vss   sky130_fd_pr__nfet_01v8_lvt w=20  l=3    nf=4  ad=3.625 as=3.625 pd=26.45 ps=26.45 $ matches xmn1a
xmp1b   vss   vcb   zb    zb    sky130_fd_pr__pfet_01v8_lvt w=360 l=1    nf=36 ad=53.65 as=53.65 pd=380.7 ps=380.7 $ matches xmp1a

* ---------------------------------------------------------------- gate lag
* The gate resistors and the N1 gate capacitance give a lag that cancels the
* lead from z and from the finite node gain at 5 MHz.
xrga    inp   ga    vss         sky130_fd_pr__res_high_po_0p35 l=6.0                                                 $ 7.2 kOhm, lag centres the phase near -0.5 deg
xrgb    inn   gb    vss         sky130_fd_pr__res_high_po_0p35 l=6.0                                                 $ matches xrga

* ---------------------------------------------------------------- loads
* Load unit is pfet_01v8 w=4 l=4, a tenth of I1 on bl. Seven units are fixed,
* and the trim device copies the trim diode of the CMFB.
xmfixa  ca    bl    vdd   vdd   sky130_fd_pr__pfet_01v8     w=28  l=4    nf=7  ad=4.64  as=4.64  pd=34.32 ps=34.32 $ 0.7 I1, gm/ID near 8 for noise and matching
xmtrma  ca    trim  vdd   vdd   sky130_fd_pr__pfet_01v8     w=3   l=1.5  nf=3  ad=0.58  as=0.58  pd=5.16  ps=5.16  $ 0 to 0.6 I1 from the CMFB, L = 1.5 trades offset for the trim pole
xmcasa  outn  bc    ca    vdd   sky130_fd_pr__pfet_01v8     w=10  l=0.5  nf=2  ad=2.175 as=2.175 pd=15.87 ps=15.87 $ cascode, small drain at the output
xmfixb  cb    bl    vdd   vdd   sky130_fd_pr__pfet_01v8     w=28  l=4    nf=7  ad=4.64  as=4.64  pd=34.32 ps=34.32 $ matches xmfixa
xmtrmb  cb    trim  vdd   vdd   sky130_fd_pr__pfet_01v8     w=3   l=1.5  nf=3  ad=0.58  as=0.58  pd=5.16  ps=5.16  $ matches xmtrma
xmcasb  outp  bc    cb    vdd   sky130_fd_pr__pfet_01v8     w=10  l=0.5  nf=2  ad=2.175 as=2.175 pd=15.87 ps=15.87 $ matches xmcasa

.ends tcell
