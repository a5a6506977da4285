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
* The mirror at qa is only 20 to 1, with 2.5 uA of excess, because at 50 to 1
* its pole sat near the clamp's crossover and the ladder's common modes ran
* into a relaxation oscillation whenever the clamps engaged.
xmkt    kt    bn    vss   vss   sky130_fd_pr__nfet_01v8     w=40    l=8    nf=2  ad=8.7   as=8.7   pd=60.87 ps=60.87 $ 12.5 uA tail
xmk1    kd1   cm    kt    vss   sky130_fd_pr__nfet_01v8_lvt w=2.5 l=1    nf=1  ad=0.725 as=0.725 pd=5.58  ps=5.58  $ Vov near 0.12 V sets the 0.1 V dead zone
xmk2    kd2   vcm   kt    vss   sky130_fd_pr__nfet_01v8_lvt w=2.5 l=1    nf=1  ad=0.725 as=0.725 pd=5.58  ps=5.58  $ matches xmk1
xmkd1   kd1   kd1   vdd   vdd   sky130_fd_pr__pfet_01v8     w=10  l=2    nf=1  ad=2.9   as=2.9   pd=20.58 ps=20.58 $ mirror diode
xmkd2   kd2   kd2   vdd   vdd   sky130_fd_pr__pfet_01v8     w=10  l=2    nf=1  ad=2.9   as=2.9   pd=20.58 ps=20.58 $ balances the drains of the pair
xmkc1   qa    kd1   vdd   vdd   sky130_fd_pr__pfet_01v8     w=10  l=2    nf=1  ad=2.9   as=2.9   pd=20.58 ps=20.58 $ copy of the tap side
xmkr1   qa    bn    vss   vss   sky130_fd_pr__nfet_01v8     w=32    l=8    nf=2  ad=6.96  as=6.96  pd=48.87 ps=48.87 $ 10 uA, 0.8 of the tail
xmkq    qa    qa    vss   vss   sky130_fd_pr__nfet_01v8     w=1.25 l=0.5  nf=1  ad=0.3625 as=0.3625 pd=3.08  ps=3.08  $ takes the excess, up to 2.5 uA
xmdnp   outp  qa    vss   vss   sky130_fd_pr__nfet_01v8     w=25  l=0.5  nf=5  ad=4.35  as=4.35  pd=31.74 ps=31.74 $ 20 times xmkq, above the loads
xmdnn   outn  qa    vss   vss   sky130_fd_pr__nfet_01v8     w=25  l=0.5  nf=5  ad=4.35  as=4.35  pd=31.74 ps=31.74 $ matches xmdnp

* ---------------------------------------------------------------- low clamp
* Complement of the high clamp with a PMOS pair. Its tail starves near vdd at
* the slow cold corner only while the tap is high, where this clamp is off.
* The reference takes 0.7 of the tail, so the clamp begins about 65 mV below
* vcm (0.1 V at 0.8 of the tail), before the CMFB's trim range runs out. With 0.8 of the tail, node 2
* held a second state 0.1 V low at ss_hot with iref 10% low, for Vc up to
* 0.645 V, where the units' common-mode cross gain outweighs the CMFB.
* The mirror at qd is 6 to 1: up to 7.5 uA of excess, 45 uA into each output.
* At half current (12.5 uA tail, 8 to 1) the node common modes rang at 77 to
* 140 mV under a -0.3 V input shift at ff_cold and ff_hot.
xmlt    lt    bp    vdd   vdd   sky130_fd_pr__pfet_01v8     w=45    l=4    nf=3  ad=8.7   as=8.7   pd=61.16 ps=61.16 $ 25 uA tail
xml1    ld1   cm    lt    lt    sky130_fd_pr__pfet_01v8_lvt w=40    l=0.5  nf=10 ad=6.38  as=6.38  pd=47.19 ps=47.19 $ own well, dead zone near 65 mV, small tap load
xml2    ld2   vcm   lt    lt    sky130_fd_pr__pfet_01v8_lvt w=40    l=0.5  nf=10 ad=6.38  as=6.38  pd=47.19 ps=47.19 $ matches xml1
xmld1   ld1   ld1   vss   vss   sky130_fd_pr__nfet_01v8     w=10    l=2    nf=1  ad=2.9   as=2.9   pd=20.58 ps=20.58 $ mirror diode
xmld2   ld2   ld2   vss   vss   sky130_fd_pr__nfet_01v8     w=10    l=2    nf=1  ad=2.9   as=2.9   pd=20.58 ps=20.58 $ balances the drains of the pair
xmlc1   qd    ld1   vss   vss   sky130_fd_pr__nfet_01v8     w=10    l=2    nf=1  ad=2.9   as=2.9   pd=20.58 ps=20.58 $ copy of the tap side
xmlr1   qd    bp    vdd   vdd   sky130_fd_pr__pfet_01v8     w=31.5  l=4    nf=3  ad=6.09  as=6.09  pd=43.16 ps=43.16 $ 17.5 uA, 0.7 of the tail
xmlq    qd    qd    vdd   vdd   sky130_fd_pr__pfet_01v8     w=5     l=0.5  nf=1  ad=1.45  as=1.45  pd=10.58 ps=10.58 $ takes the excess, up to 7.5 uA
xmupp   outp  qd    vdd   vdd   sky130_fd_pr__pfet_01v8     w=30  l=0.5  nf=15 ad=4.64  as=4.64  pd=36.64 ps=36.64 $ six times xmlq, up to 45 uA
xmupn   outn  qd    vdd   vdd   sky130_fd_pr__pfet_01v8     w=30  l=0.5  nf=15 ad=4.64  as=4.64  pd=36.64 ps=36.64 $ matches xmupp

.ends gm_core
