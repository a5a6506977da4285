* ----------------------------------------------------------------------------
* bias.spice  reference mirrors and replica composite half
* ----------------------------------------------------------------------------
* Junction estimate for nf fingers of total width W: ad = as = 0.29*W*(nf+1)/(2*nf),
* pd = ps = (0.29 + W/nf)*(nf+1).

.subckt bias iref vcm vcb bn bp bl bc ivc vdd vss

* ---------------------------------------------------------------- reference
xmrefc  iref  iref  bn    vss   sky130_fd_pr__nfet_01v8_lvt w=32  l=2    nf=16 ad=4.93  as=4.93  pd=38.93 ps=38.93 $ stacked diode, 2 um fingers that the start-up copies match
xmref   bn    bn    vss   vss   sky130_fd_pr__nfet_01v8     w=64    l=8    nf=2  ad=13.92 as=13.92 pd=96.87 ps=96.87 $ iref and 10 uA of copies, two elevenths of a sink

* ---------------------------------------------------------------- source line
xmbpn   bp    bn    vss   vss   sky130_fd_pr__nfet_01v8     w=70.4  l=8    nf=2  ad=15.31 as=15.31 pd=106.5 ps=106.5 $ 22 uA into the bp diode
xmbpd   bp    bp    vdd   vdd   sky130_fd_pr__pfet_01v8     w=40  l=4    nf=2  ad=8.7   as=8.7   pd=60.87 ps=60.87 $ one fifth of a source, for the settling of the bp line
xmivc   ivc   bp    vdd   vdd   sky130_fd_pr__pfet_01v8     w=18  l=4    nf=1  ad=5.22  as=5.22  pd=36.58 ps=36.58 $ 10 uA into the Vc buffer

* ---------------------------------------------------------------- cascode line
* bc sits one cascode VSG and 0.35 V (5 uA in xrbc) below vdd, which sets the
* drain voltage of every load unit.
xmbcd   bq    bq    vdd   vdd   sky130_fd_pr__pfet_01v8     w=2.5 l=0.5  nf=1  ad=0.725 as=0.725 pd=5.58  ps=5.58  $ density of a tcell cascode
xrbc    bq    bc    vss         sky130_fd_pr__res_high_po_0p35 l=70                                                 $ 70 kOhm
xmbcn   bc    bn    vss   vss   sky130_fd_pr__nfet_01v8     w=16    l=8    nf=1  ad=4.64  as=4.64  pd=32.58 ps=32.58 $ 5 uA

* ---------------------------------------------------------------- start-up
* Copies of the stacked diode carry fixed shares of iref as soon as iref flows,
* while the bias lines still charge. Each line gets a kick that stays on until
* its own diode carries most of its final current, and is off in operation.
xmsra   ka    iref  bn    vss   sky130_fd_pr__nfet_01v8_lvt w=24  l=2    nf=12 ad=3.77  as=3.77  pd=29.77 ps=29.77 $ 7.5 uA through xmref, raises the gm of the bn line
xmsma   ka    ka    vdd   vdd   sky130_fd_pr__pfet_01v8_lvt w=32  l=4    nf=8  ad=5.22  as=5.22  pd=38.61 ps=38.61 $ diode of the copy
xmsmb   kn    ka    vdd   vdd   sky130_fd_pr__pfet_01v8_lvt w=4   l=4    nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58  $ 0.94 uA, one eighth
xmsdn   kn    bn    vss   vss   sky130_fd_pr__nfet_01v8     w=8     l=8    nf=1  ad=2.32  as=2.32  pd=16.58 ps=16.58  $ 2.5 uA on a settled bn, so kn falls at 75 %
xmsip   gk    kn    vdd   vdd   sky130_fd_pr__pfet_01v8     w=1   l=0.5  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmsin   gk    kn    vss   vss   sky130_fd_pr__nfet_01v8     w=0.5 l=0.5  nf=1  ad=0.145 as=0.145 pd=1.58  ps=1.58
xmskn   bn    gk    vdd   vdd   sky130_fd_pr__pfet_01v8     w=4   l=1    nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58  $ bn kick

* The bp detector takes its reference from iref, not from bn, so that the bp
* line is pulled down during the supply ramp and the units start while bn is
* still being charged.
xmssp   kp    iref  bn    vss   sky130_fd_pr__nfet_01v8_lvt w=8   l=2    nf=4  ad=1.45  as=1.45  pd=11.45 ps=11.45 $ 2.5 uA, four fingers of xmrefc
xmsdp   kp    bp    vdd   vdd   sky130_fd_pr__pfet_01v8     w=5.6 l=4    nf=1  ad=1.624 as=1.624 pd=11.78 ps=11.78 $ 3.1 uA on a settled bp, so kp rises at 80 %
xmsjp   gp    kp    vdd   vdd   sky130_fd_pr__pfet_01v8     w=1   l=0.5  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmsjn   gp    kp    vss   vss   sky130_fd_pr__nfet_01v8     w=0.5 l=0.5  nf=1  ad=0.145 as=0.145 pd=1.58  ps=1.58
xmskp   bp    gp    vss   vss   sky130_fd_pr__nfet_01v8     w=3   l=1    nf=1  ad=0.87  as=0.87  pd=6.58  ps=6.58  $ bp kick

* ---------------------------------------------------------------- replica loop
xrep    vcm   vcb   bn    bp    bc    rd    rd    bl    vdd   vss   bias_replica

* estimated wire loads
cwbn    bn    vss   200f
cwbp    bp    vss   200f
cwbl    bl    vss   100f
cwbc    bc    vss   100f
cwkn    kn    vss   5f
cwkp    kp    vss   5f
cwgk    gk    vss   10f
cwgp    gp    vss   10f

.ends bias

* ----------------------------------------------------------------------------
* Replica loop of the load bias
* ----------------------------------------------------------------------------
* The follower drives the replica load gate directly (blf) and the load line
* of the eight units (bl) through xrbl. The units' gates then stay outside the
* loop, whose second pole sits at a few hundred fF instead of the whole line.
* The bias block joins the replica drain rd to the follower gate rg, and
* benches/biasloop.sp opens the loop there, where a high-impedance node drives a
* gate. Opened at the load gate, the follower's output impedance against the
* gate capacitance read a loop gain above 0 dB again beyond 40 MHz.
.subckt bias_replica vcm vcb bn bp bc rd rg bl vdd vss

* ---------------------------------------------------------------- replica half
* Half-scale copy of a tcell half with N1 at vcm and P1 at vcb. Its N1 current
* sets bl through five load units.
xmrsrc  rz    bp    vdd   vdd   sky130_fd_pr__pfet_01v8     w=91    l=4    nf=5  ad=15.83 as=15.83 pd=110.9 ps=110.9 $ half of xmsrca
xmrp2   ry    ry    rz    rz    sky130_fd_pr__pfet_01v8_lvt w=400   l=1    nf=40 ad=59.45  as=59.45  pd=421.9  ps=421.9  $ half of xmp2a
xmrn2   ry    ry    rx    vss   sky130_fd_pr__nfet_01v8_lvt w=280   l=0.7  nf=28 ad=42.05  as=42.05  pd=298.4  ps=298.4  $ half of xmn2a
xmrsnk  rx    bn    vss   vss   sky130_fd_pr__nfet_01v8     w=160   l=8    nf=8  ad=26.1   as=26.1   pd=182.6  ps=182.6  $ half of xmsnka
xmrn1   rd    vcm   rx    vss   sky130_fd_pr__nfet_01v8_lvt w=17    l=5.1  nf=2  ad=3.697  as=3.697  pd=26.37  ps=26.37  $ half of xmn1a
xmrp1   vss   vcb   rz    rz    sky130_fd_pr__pfet_01v8_lvt w=400   l=1.33 nf=25 ad=60.32  as=60.32  pd=423.5  ps=423.5  $ half of xmp1a

* ---------------------------------------------------------------- load line
* A follower closes the load loop instead of a diode, so the replica N1 drain
* (rd) sits one VGS above bl. A diode at rd put N1 in triode at ss_cold.
xmrld   rc    blf   vdd   vdd   sky130_fd_pr__pfet_01v8     w=30    l=6    nf=5  ad=5.22   as=5.22   pd=37.74  ps=37.74  $ five load units
xmrcas  rd    bc    rc    vdd   sky130_fd_pr__pfet_01v8     w=5   l=0.5  nf=1  ad=1.45  as=1.45  pd=10.58 ps=10.58 $ half of xmcasa
xmsf    vdd   rg    blf   vss   sky130_fd_pr__nfet_01v8_lvt w=4   l=1    nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58  $ follower, rd one VGS above bl
xmsfn   blf   bn    vss   vss   sky130_fd_pr__nfet_01v8     w=32    l=8    nf=2  ad=6.96  as=6.96  pd=48.87 ps=48.87 $ 10 uA, slews the load gates down within 1 us
xrbl    blf   bl    vss         sky130_fd_pr__res_high_po_0p35 l=20                                                 $ 20 kOhm, isolates the unit gates

* ---------------------------------------------------------------- compensation
xcrn    rd    vss             sky130_fd_pr__cap_mim_m3_1 w=22 l=22                                                   $ 1 pF, dominant pole of the loop

* estimated wire loads
cwblf   blf   vss   20f
cwrd    rd    vss   20f

.ends bias_replica
