* ----------------------------------------------------------------------------
* gm_core.spice  transconductor with its CMFB and CM clamps
* ----------------------------------------------------------------------------
* Junction estimate for nf fingers of total width W: ad = as = 0.29*W*(nf+1)/(2*nf),
* pd = ps = (0.29 + W/nf)*(nf+1).
.include tcell.spice
.include cmfb.spice

.subckt gm_core inp inn outp outn vcb vcm bn bp bl bc vdd vss
xtcell  inp   inn   outp  outn  vcb   trim  bn    bp    bl    bc    vdd   vss   tcell
xcmfb   outp  outn  cm    cm    vcm   trim  bn    bp    bl    bc    vdd   vss   cmfb

* ---------------------------------------------------------------- high clamp
* The tap side of the pair is compared with 0.8 of the tail at qa, and only
* the excess reaches the qa diode. The clamp is therefore off within about
* 0.1 V of vcm and a transconductance beyond. A bare comparator node at qa
* limit-cycled with the output capacitance, so qa is kept low impedance.
xmkt    kt    bn    vss   vss   sky130_fd_pr__nfet_01v8     w=4   l=2    nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58  $ 5 uA tail
xmk1    kd1   cm    kt    vss   sky130_fd_pr__nfet_01v8_lvt w=1   l=1    nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58  $ Vov near 0.12 V sets the 0.1 V dead zone
xmk2    kd2   vcm   kt    vss   sky130_fd_pr__nfet_01v8_lvt w=1   l=1    nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58  $ matches xmk1
xmkd1   kd1   kd1   vdd   vdd   sky130_fd_pr__pfet_01v8     w=4   l=2    nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58  $ mirror diode
xmkd2   kd2   kd2   vdd   vdd   sky130_fd_pr__pfet_01v8     w=4   l=2    nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58  $ balances the drains of the pair
xmkc1   qa    kd1   vdd   vdd   sky130_fd_pr__pfet_01v8     w=4   l=2    nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58  $ copy of the tap side
xmkr1   qa    bn    vss   vss   sky130_fd_pr__nfet_01v8     w=3.2 l=2    nf=1  ad=0.928 as=0.928 pd=6.98  ps=6.98  $ 4 uA, 0.8 of the tail
xmkq    qa    qa    vss   vss   sky130_fd_pr__nfet_01v8     w=0.5 l=0.5  nf=1  ad=0.145 as=0.145 pd=1.58  ps=1.58  $ takes the excess, up to 1 uA
xmdnp   outp  qa    vss   vss   sky130_fd_pr__nfet_01v8     w=25  l=0.5  nf=5  ad=4.35  as=4.35  pd=31.74 ps=31.74 $ 50 times xmkq, above the loads
xmdnn   outn  qa    vss   vss   sky130_fd_pr__nfet_01v8     w=25  l=0.5  nf=5  ad=4.35  as=4.35  pd=31.74 ps=31.74 $ matches xmdnp

* ---------------------------------------------------------------- low clamp
* Complement of the high clamp with a PMOS pair. Its tail starves near vdd at
* the slow cold corner only while the tap is high, where this clamp is off.
xmlt    lt    bp    vdd   vdd   sky130_fd_pr__pfet_01v8     w=9   l=2    nf=1  ad=2.61  as=2.61  pd=18.58 ps=18.58 $ 10 uA tail
xml1    ld1   cm    lt    lt    sky130_fd_pr__pfet_01v8_lvt w=16  l=0.5  nf=4  ad=2.9   as=2.9   pd=21.45 ps=21.45 $ own well, dead zone near 0.1 V, small tap load
xml2    ld2   vcm   lt    lt    sky130_fd_pr__pfet_01v8_lvt w=16  l=0.5  nf=4  ad=2.9   as=2.9   pd=21.45 ps=21.45 $ matches xml1
xmld1   ld1   ld1   vss   vss   sky130_fd_pr__nfet_01v8     w=4   l=2    nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58  $ mirror diode
xmld2   ld2   ld2   vss   vss   sky130_fd_pr__nfet_01v8     w=4   l=2    nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58  $ balances the drains of the pair
xmlc1   qd    ld1   vss   vss   sky130_fd_pr__nfet_01v8     w=4   l=2    nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58  $ copy of the tap side
xmlr1   qd    bp    vdd   vdd   sky130_fd_pr__pfet_01v8     w=7.2 l=2    nf=1  ad=2.088 as=2.088 pd=14.98 ps=14.98 $ 8 uA, 0.8 of the tail
xmlq    qd    qd    vdd   vdd   sky130_fd_pr__pfet_01v8     w=2   l=0.5  nf=1  ad=0.58  as=0.58  pd=4.58  ps=4.58  $ takes the excess, up to 2 uA
xmupp   outp  qd    vdd   vdd   sky130_fd_pr__pfet_01v8     w=60  l=0.5  nf=30 ad=8.99  as=8.99  pd=70.99 ps=70.99 $ 30 fingers of xmlq, above a full IB sink
xmupn   outn  qd    vdd   vdd   sky130_fd_pr__pfet_01v8     w=60  l=0.5  nf=30 ad=8.99  as=8.99  pd=70.99 ps=70.99 $ matches xmupp

.ends gm_core
