yamgmc common-mode loop gain of nodes 1, 2 and 3
* ----------------------------------------------------------------------------
* cmloop.sp  CMFB return ratio, every loop of a node opened
* ----------------------------------------------------------------------------
* Written by design/cmloop_deck.py from cells/gm_core.spice, cells/yamgmc.spice
* and the Vc search of benches/ac.sp;
* edit the generator, not this file.
.include testbench.inc

* Differential drive of the tuned copy
vsp  sp  vcmsrc  dc 0  ac 0.5
vsn  sn  vcmsrc  dc 0  ac 0.5 180

* ----------------------------------------------------------------------------
* Opened unit
* ----------------------------------------------------------------------------
.subckt gm_core_open inp inn outp outn vcb vcm bn bp bl bc vdd vss trim gates
xtcell inp inn outp outn vcb gates bn bp bl bc vdd vss tcell
vinject gates trim dc 0 ac 1
xcmfb   outp  outn  cm    cm    vcm   trim  bn    bp    bl    bc    vdd   vss   cmfb
xmkt    kt    bn    vss   vss   sky130_fd_pr__nfet_01v8     w=4   l=2    nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58
xmk1    kd1   cm    kt    vss   sky130_fd_pr__nfet_01v8_lvt w=1   l=1    nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmk2    kd2   vcm   kt    vss   sky130_fd_pr__nfet_01v8_lvt w=1   l=1    nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmkd1   kd1   kd1   vdd   vdd   sky130_fd_pr__pfet_01v8     w=4   l=2    nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58
xmkd2   kd2   kd2   vdd   vdd   sky130_fd_pr__pfet_01v8     w=4   l=2    nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58
xmkc1   qa    kd1   vdd   vdd   sky130_fd_pr__pfet_01v8     w=4   l=2    nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58
xmkr1   qa    bn    vss   vss   sky130_fd_pr__nfet_01v8     w=3.2 l=2    nf=1  ad=0.928 as=0.928 pd=6.98  ps=6.98
xmkq    qa    qa    vss   vss   sky130_fd_pr__nfet_01v8     w=0.5 l=0.5  nf=1  ad=0.145 as=0.145 pd=1.58  ps=1.58
xmdnp   outp  qa    vss   vss   sky130_fd_pr__nfet_01v8     w=25  l=0.5  nf=5  ad=4.35  as=4.35  pd=31.74 ps=31.74
xmdnn   outn  qa    vss   vss   sky130_fd_pr__nfet_01v8     w=25  l=0.5  nf=5  ad=4.35  as=4.35  pd=31.74 ps=31.74
xmlt    lt    bp    vdd   vdd   sky130_fd_pr__pfet_01v8     w=9   l=2    nf=1  ad=2.61  as=2.61  pd=18.58 ps=18.58
xml1    ld1   cm    lt    lt    sky130_fd_pr__pfet_01v8_lvt w=16  l=0.5  nf=4  ad=2.9   as=2.9   pd=21.45 ps=21.45
xml2    ld2   vcm   lt    lt    sky130_fd_pr__pfet_01v8_lvt w=16  l=0.5  nf=4  ad=2.9   as=2.9   pd=21.45 ps=21.45
xmld1   ld1   ld1   vss   vss   sky130_fd_pr__nfet_01v8     w=4   l=2    nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58
xmld2   ld2   ld2   vss   vss   sky130_fd_pr__nfet_01v8     w=4   l=2    nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58
xmlc1   qd    ld1   vss   vss   sky130_fd_pr__nfet_01v8     w=4   l=2    nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58
xmlr1   qd    bp    vdd   vdd   sky130_fd_pr__pfet_01v8     w=7.2 l=2    nf=1  ad=2.088 as=2.088 pd=14.98 ps=14.98
xmlq    qd    qd    vdd   vdd   sky130_fd_pr__pfet_01v8     w=2   l=0.5  nf=1  ad=0.58  as=0.58  pd=4.58  ps=4.58
xmupp   outp  qd    vdd   vdd   sky130_fd_pr__pfet_01v8     w=60  l=0.5  nf=30 ad=8.99  as=8.99  pd=70.99 ps=70.99
xmupn   outn  qd    vdd   vdd   sky130_fd_pr__pfet_01v8     w=60  l=0.5  nf=30 ad=8.99  as=8.99  pd=70.99 ps=70.99
cwqa    qa    vss   5f
cwqd    qd    vss   5f
.ends gm_core_open

* ----------------------------------------------------------------------------
* Node 1 opened at xgina, xginb, xgs, x21
* ----------------------------------------------------------------------------
.subckt yamgmc_cm1 inp inn outp outn vc vcm iref code3 code2 code1 code0 vdd vss trim gates
xgina inp inn n1p n1n vcbi vcm bn bp bl bc vdd vss trim gates gm_core_open
xginb inp inn n1p n1n vcbi vcm bn bp bl bc vdd vss trim_xginb gates_xginb gm_core_open
xgs n1p n1n n1n n1p vcb vcm bn bp bl bc vdd vss trim_xgs gates_xgs gm_core_open
xgl     outp  outn  outn  outp  vcb vcm bn bp bl bc vdd vss  gm_core
x12     n1p   n1n   n2p   n2n   vcb vcm bn bp bl bc vdd vss  gm_core
x21 n2p n2n n1n n1p vcb vcm bn bp bl bc vdd vss trim_x21 gates_x21 gm_core_open
x23     n2p   n2n   outp  outn  vcb vcm bn bp bl bc vdd vss  gm_core
x32     outp  outn  n2n   n2p   vcb vcm bn bp bl bc vdd vss  gm_core
xc1a    n1p   n1n   sky130_fd_pr__cap_mim_m3_1 w={c1_fixed_w} l={c1_fixed_w}
xc1b    n1n   n1p   sky130_fd_pr__cap_mim_m3_1 w={c1_fixed_w} l={c1_fixed_w}
xc1c    n1p   n1n   sky130_fd_pr__cap_mim_m3_1 w={c1_fixed_w} l={c1_fixed_w}
xc1d    n1n   n1p   sky130_fd_pr__cap_mim_m3_1 w={c1_fixed_w} l={c1_fixed_w}
xcla    n2p   n2n   sky130_fd_pr__cap_mim_m3_1 w={cl_fixed_w} l={cl_fixed_w}
xclb    n2n   n2p   sky130_fd_pr__cap_mim_m3_1 w={cl_fixed_w} l={cl_fixed_w}
xclc    n2p   n2n   sky130_fd_pr__cap_mim_m3_1 w={cl_fixed_w} l={cl_fixed_w}
xcld    n2n   n2p   sky130_fd_pr__cap_mim_m3_1 w={cl_fixed_w} l={cl_fixed_w}
xc3a    outp  outn  sky130_fd_pr__cap_mim_m3_1 w={c3_fixed_w} l={c3_fixed_w}
xc3b    outn  outp  sky130_fd_pr__cap_mim_m3_1 w={c3_fixed_w} l={c3_fixed_w}
xc3c    outp  outn  sky130_fd_pr__cap_mim_m3_1 w={c3_fixed_w} l={c3_fixed_w}
xc3d    outn  outp  sky130_fd_pr__cap_mim_m3_1 w={c3_fixed_w} l={c3_fixed_w}
xc2p    n1p   outp  sky130_fd_pr__cap_mim_m3_1 w={c2_w} l={c2_w}
xc2n    n1n   outn  sky130_fd_pr__cap_mim_m3_1 w={c2_w} l={c2_w}
xbank1  n1p   n1n   code3 code2 code1 code0 vdd vss  capbank pn_w={c1_pn_w} gnd_w={c1_gnd_w} tg_w={c1_tg_w} sw_w={c1_sw_w}
xbank2  n2p   n2n   code3 code2 code1 code0 vdd vss  capbank pn_w={cl_pn_w} gnd_w={cl_gnd_w} tg_w={cl_tg_w} sw_w={cl_sw_w}
xbank3  outp  outn  code3 code2 code1 code0 vdd vss  capbank pn_w={c3_pn_w} gnd_w={c3_gnd_w} tg_w={c3_tg_w} sw_w={c3_sw_w}
xcg1pa  n1p   vss   sky130_fd_pr__cap_mim_m3_1 w={c1_cm_w} l={c1_cm_w}
xcg1pb  n1p   vss   sky130_fd_pr__cap_mim_m3_1 w={c1_cm_w} l={c1_cm_w}
xcg1na  n1n   vss   sky130_fd_pr__cap_mim_m3_1 w={c1_cm_w} l={c1_cm_w}
xcg1nb  n1n   vss   sky130_fd_pr__cap_mim_m3_1 w={c1_cm_w} l={c1_cm_w}
xcg2pa  n2p   vss   sky130_fd_pr__cap_mim_m3_1 w={cl_cm_w} l={cl_cm_w}
xcg2pb  n2p   vss   sky130_fd_pr__cap_mim_m3_1 w={cl_cm_w} l={cl_cm_w}
xcg2na  n2n   vss   sky130_fd_pr__cap_mim_m3_1 w={cl_cm_w} l={cl_cm_w}
xcg2nb  n2n   vss   sky130_fd_pr__cap_mim_m3_1 w={cl_cm_w} l={cl_cm_w}
xcg3p   outp  vss   sky130_fd_pr__cap_mim_m3_1 w={c3_cm_w} l={c3_cm_w}
xcg3n   outn  vss   sky130_fd_pr__cap_mim_m3_1 w={c3_cm_w} l={c3_cm_w}
cw1p    n1p   vss   50f
cw1n    n1n   vss   50f
cw2p    n2p   vss   50f
cw2n    n2n   vss   50f
cw3p    outp  vss   50f
cw3n    outn  vss   50f
xbias   iref  vcm   vcb   bn    bp    bl    bc    ivc   vdd   vss  bias
xvcbuf  vc    vcb   vcb   ivc   vdd   vss   vcbuf
xvcbufi vc    vcbi  vcbi  inp   inn   vcm   bp    vdd   vss   vcbufi
.ends yamgmc_cm1
iiref1  vdd  iref1  10u
riref1  vdd  iref1  20meg
rinp1   vcmsrc  inp1  500
rinn1   vcmsrc  inn1  500
cload1p outp1 vss 0.5p
cload1n outn1 vss 0.5p
xopen1 inp1 inn1 outp1 outn1 vc vcm iref1 code3 code2 code1 code0 vdd vss trim1 gates1 yamgmc_cm1

* ----------------------------------------------------------------------------
* Node 2 opened at x12, x32
* ----------------------------------------------------------------------------
.subckt yamgmc_cm2 inp inn outp outn vc vcm iref code3 code2 code1 code0 vdd vss trim gates
xgina   inp   inn   n1p   n1n   vcbi vcm bn bp bl bc vdd vss  gm_core
xginb   inp   inn   n1p   n1n   vcbi vcm bn bp bl bc vdd vss  gm_core
xgs     n1p   n1n   n1n   n1p   vcb vcm bn bp bl bc vdd vss  gm_core
xgl     outp  outn  outn  outp  vcb vcm bn bp bl bc vdd vss  gm_core
x12 n1p n1n n2p n2n vcb vcm bn bp bl bc vdd vss trim gates gm_core_open
x21     n2p   n2n   n1n   n1p   vcb vcm bn bp bl bc vdd vss  gm_core
x23     n2p   n2n   outp  outn  vcb vcm bn bp bl bc vdd vss  gm_core
x32 outp outn n2n n2p vcb vcm bn bp bl bc vdd vss trim_x32 gates_x32 gm_core_open
xc1a    n1p   n1n   sky130_fd_pr__cap_mim_m3_1 w={c1_fixed_w} l={c1_fixed_w}
xc1b    n1n   n1p   sky130_fd_pr__cap_mim_m3_1 w={c1_fixed_w} l={c1_fixed_w}
xc1c    n1p   n1n   sky130_fd_pr__cap_mim_m3_1 w={c1_fixed_w} l={c1_fixed_w}
xc1d    n1n   n1p   sky130_fd_pr__cap_mim_m3_1 w={c1_fixed_w} l={c1_fixed_w}
xcla    n2p   n2n   sky130_fd_pr__cap_mim_m3_1 w={cl_fixed_w} l={cl_fixed_w}
xclb    n2n   n2p   sky130_fd_pr__cap_mim_m3_1 w={cl_fixed_w} l={cl_fixed_w}
xclc    n2p   n2n   sky130_fd_pr__cap_mim_m3_1 w={cl_fixed_w} l={cl_fixed_w}
xcld    n2n   n2p   sky130_fd_pr__cap_mim_m3_1 w={cl_fixed_w} l={cl_fixed_w}
xc3a    outp  outn  sky130_fd_pr__cap_mim_m3_1 w={c3_fixed_w} l={c3_fixed_w}
xc3b    outn  outp  sky130_fd_pr__cap_mim_m3_1 w={c3_fixed_w} l={c3_fixed_w}
xc3c    outp  outn  sky130_fd_pr__cap_mim_m3_1 w={c3_fixed_w} l={c3_fixed_w}
xc3d    outn  outp  sky130_fd_pr__cap_mim_m3_1 w={c3_fixed_w} l={c3_fixed_w}
xc2p    n1p   outp  sky130_fd_pr__cap_mim_m3_1 w={c2_w} l={c2_w}
xc2n    n1n   outn  sky130_fd_pr__cap_mim_m3_1 w={c2_w} l={c2_w}
xbank1  n1p   n1n   code3 code2 code1 code0 vdd vss  capbank pn_w={c1_pn_w} gnd_w={c1_gnd_w} tg_w={c1_tg_w} sw_w={c1_sw_w}
xbank2  n2p   n2n   code3 code2 code1 code0 vdd vss  capbank pn_w={cl_pn_w} gnd_w={cl_gnd_w} tg_w={cl_tg_w} sw_w={cl_sw_w}
xbank3  outp  outn  code3 code2 code1 code0 vdd vss  capbank pn_w={c3_pn_w} gnd_w={c3_gnd_w} tg_w={c3_tg_w} sw_w={c3_sw_w}
xcg1pa  n1p   vss   sky130_fd_pr__cap_mim_m3_1 w={c1_cm_w} l={c1_cm_w}
xcg1pb  n1p   vss   sky130_fd_pr__cap_mim_m3_1 w={c1_cm_w} l={c1_cm_w}
xcg1na  n1n   vss   sky130_fd_pr__cap_mim_m3_1 w={c1_cm_w} l={c1_cm_w}
xcg1nb  n1n   vss   sky130_fd_pr__cap_mim_m3_1 w={c1_cm_w} l={c1_cm_w}
xcg2pa  n2p   vss   sky130_fd_pr__cap_mim_m3_1 w={cl_cm_w} l={cl_cm_w}
xcg2pb  n2p   vss   sky130_fd_pr__cap_mim_m3_1 w={cl_cm_w} l={cl_cm_w}
xcg2na  n2n   vss   sky130_fd_pr__cap_mim_m3_1 w={cl_cm_w} l={cl_cm_w}
xcg2nb  n2n   vss   sky130_fd_pr__cap_mim_m3_1 w={cl_cm_w} l={cl_cm_w}
xcg3p   outp  vss   sky130_fd_pr__cap_mim_m3_1 w={c3_cm_w} l={c3_cm_w}
xcg3n   outn  vss   sky130_fd_pr__cap_mim_m3_1 w={c3_cm_w} l={c3_cm_w}
cw1p    n1p   vss   50f
cw1n    n1n   vss   50f
cw2p    n2p   vss   50f
cw2n    n2n   vss   50f
cw3p    outp  vss   50f
cw3n    outn  vss   50f
xbias   iref  vcm   vcb   bn    bp    bl    bc    ivc   vdd   vss  bias
xvcbuf  vc    vcb   vcb   ivc   vdd   vss   vcbuf
xvcbufi vc    vcbi  vcbi  inp   inn   vcm   bp    vdd   vss   vcbufi
.ends yamgmc_cm2
iiref2  vdd  iref2  10u
riref2  vdd  iref2  20meg
rinp2   vcmsrc  inp2  500
rinn2   vcmsrc  inn2  500
cload2p outp2 vss 0.5p
cload2n outn2 vss 0.5p
xopen2 inp2 inn2 outp2 outn2 vc vcm iref2 code3 code2 code1 code0 vdd vss trim2 gates2 yamgmc_cm2

* ----------------------------------------------------------------------------
* Node 3 opened at xgl, x23
* ----------------------------------------------------------------------------
.subckt yamgmc_cm3 inp inn outp outn vc vcm iref code3 code2 code1 code0 vdd vss trim gates
xgina   inp   inn   n1p   n1n   vcbi vcm bn bp bl bc vdd vss  gm_core
xginb   inp   inn   n1p   n1n   vcbi vcm bn bp bl bc vdd vss  gm_core
xgs     n1p   n1n   n1n   n1p   vcb vcm bn bp bl bc vdd vss  gm_core
xgl outp outn outn outp vcb vcm bn bp bl bc vdd vss trim gates gm_core_open
x12     n1p   n1n   n2p   n2n   vcb vcm bn bp bl bc vdd vss  gm_core
x21     n2p   n2n   n1n   n1p   vcb vcm bn bp bl bc vdd vss  gm_core
x23 n2p n2n outp outn vcb vcm bn bp bl bc vdd vss trim_x23 gates_x23 gm_core_open
x32     outp  outn  n2n   n2p   vcb vcm bn bp bl bc vdd vss  gm_core
xc1a    n1p   n1n   sky130_fd_pr__cap_mim_m3_1 w={c1_fixed_w} l={c1_fixed_w}
xc1b    n1n   n1p   sky130_fd_pr__cap_mim_m3_1 w={c1_fixed_w} l={c1_fixed_w}
xc1c    n1p   n1n   sky130_fd_pr__cap_mim_m3_1 w={c1_fixed_w} l={c1_fixed_w}
xc1d    n1n   n1p   sky130_fd_pr__cap_mim_m3_1 w={c1_fixed_w} l={c1_fixed_w}
xcla    n2p   n2n   sky130_fd_pr__cap_mim_m3_1 w={cl_fixed_w} l={cl_fixed_w}
xclb    n2n   n2p   sky130_fd_pr__cap_mim_m3_1 w={cl_fixed_w} l={cl_fixed_w}
xclc    n2p   n2n   sky130_fd_pr__cap_mim_m3_1 w={cl_fixed_w} l={cl_fixed_w}
xcld    n2n   n2p   sky130_fd_pr__cap_mim_m3_1 w={cl_fixed_w} l={cl_fixed_w}
xc3a    outp  outn  sky130_fd_pr__cap_mim_m3_1 w={c3_fixed_w} l={c3_fixed_w}
xc3b    outn  outp  sky130_fd_pr__cap_mim_m3_1 w={c3_fixed_w} l={c3_fixed_w}
xc3c    outp  outn  sky130_fd_pr__cap_mim_m3_1 w={c3_fixed_w} l={c3_fixed_w}
xc3d    outn  outp  sky130_fd_pr__cap_mim_m3_1 w={c3_fixed_w} l={c3_fixed_w}
xc2p    n1p   outp  sky130_fd_pr__cap_mim_m3_1 w={c2_w} l={c2_w}
xc2n    n1n   outn  sky130_fd_pr__cap_mim_m3_1 w={c2_w} l={c2_w}
xbank1  n1p   n1n   code3 code2 code1 code0 vdd vss  capbank pn_w={c1_pn_w} gnd_w={c1_gnd_w} tg_w={c1_tg_w} sw_w={c1_sw_w}
xbank2  n2p   n2n   code3 code2 code1 code0 vdd vss  capbank pn_w={cl_pn_w} gnd_w={cl_gnd_w} tg_w={cl_tg_w} sw_w={cl_sw_w}
xbank3  outp  outn  code3 code2 code1 code0 vdd vss  capbank pn_w={c3_pn_w} gnd_w={c3_gnd_w} tg_w={c3_tg_w} sw_w={c3_sw_w}
xcg1pa  n1p   vss   sky130_fd_pr__cap_mim_m3_1 w={c1_cm_w} l={c1_cm_w}
xcg1pb  n1p   vss   sky130_fd_pr__cap_mim_m3_1 w={c1_cm_w} l={c1_cm_w}
xcg1na  n1n   vss   sky130_fd_pr__cap_mim_m3_1 w={c1_cm_w} l={c1_cm_w}
xcg1nb  n1n   vss   sky130_fd_pr__cap_mim_m3_1 w={c1_cm_w} l={c1_cm_w}
xcg2pa  n2p   vss   sky130_fd_pr__cap_mim_m3_1 w={cl_cm_w} l={cl_cm_w}
xcg2pb  n2p   vss   sky130_fd_pr__cap_mim_m3_1 w={cl_cm_w} l={cl_cm_w}
xcg2na  n2n   vss   sky130_fd_pr__cap_mim_m3_1 w={cl_cm_w} l={cl_cm_w}
xcg2nb  n2n   vss   sky130_fd_pr__cap_mim_m3_1 w={cl_cm_w} l={cl_cm_w}
xcg3p   outp  vss   sky130_fd_pr__cap_mim_m3_1 w={c3_cm_w} l={c3_cm_w}
xcg3n   outn  vss   sky130_fd_pr__cap_mim_m3_1 w={c3_cm_w} l={c3_cm_w}
cw1p    n1p   vss   50f
cw1n    n1n   vss   50f
cw2p    n2p   vss   50f
cw2n    n2n   vss   50f
cw3p    outp  vss   50f
cw3n    outn  vss   50f
xbias   iref  vcm   vcb   bn    bp    bl    bc    ivc   vdd   vss  bias
xvcbuf  vc    vcb   vcb   ivc   vdd   vss   vcbuf
xvcbufi vc    vcbi  vcbi  inp   inn   vcm   bp    vdd   vss   vcbufi
.ends yamgmc_cm3
iiref3  vdd  iref3  10u
riref3  vdd  iref3  20meg
rinp3   vcmsrc  inp3  500
rinn3   vcmsrc  inn3  500
cload3p outp3 vss 0.5p
cload3n outn3 vss 0.5p
xopen3 inp3 inn3 outp3 outn3 vc vcm iref3 code3 code2 code1 code0 vdd vss trim3 gates3 yamgmc_cm3

.nodeset v(xopen1.n1p)=0.875 v(xopen1.n1n)=0.875 v(xopen1.n2p)=0.875 v(xopen1.n2n)=0.875 v(outp1)=0.875 v(outn1)=0.875
+ v(xopen2.n1p)=0.875 v(xopen2.n1n)=0.875 v(xopen2.n2p)=0.875 v(xopen2.n2n)=0.875 v(outp2)=0.875 v(outn2)=0.875
+ v(xopen3.n1p)=0.875 v(xopen3.n1n)=0.875 v(xopen3.n2p)=0.875 v(xopen3.n2n)=0.875 v(outp3)=0.875 v(outn3)=0.875

.save v(outp) v(outn) v(sp) v(sn) v(trim1) v(gates1) v(trim2) v(gates2) v(trim3) v(gates3)

.control
set num_threads=1

* Vc search, six bisections after the two end checks
setplot const
let vc_lo = 0.4
let vc_hi = 1.2
let edge_goal = 5e6
let search = 0
while search < 8
  setplot const
  let vc_try = (vc_lo + vc_hi) / 2
  if search = 0
    let vc_try = vc_lo
  end
  if search = 1
    let vc_try = vc_hi
  end
  alter vvc dc = vc_try
  let edge_try = -1
  ac dec 40 100k 40meg
  let gain_try = db(v(outp) - v(outn)) - db(v(sp) - v(sn))
  let gain_try = gain_try - gain_try[0]
  meas ac edge_try when gain_try=-3 fall=1
  let const.edge_try = edge_try
  setplot const
  if edge_try < 0
    echo "error: no -3 dB edge from 100 kHz to 40 MHz at vc = $&vc_try V"
    quit 1
  end
  if search = 0
    if edge_try < edge_goal
      echo "error: the edge is $&edge_try Hz at vc = 0.4 V, so Vc cannot reach 5 MHz"
      quit 1
    end
  end
  if search = 1
    if edge_try > edge_goal
      echo "error: the edge is $&edge_try Hz at vc = 1.2 V, so Vc cannot reach 5 MHz"
      quit 1
    end
  end
  if search > 1
    if edge_try > edge_goal
      let vc_lo = vc_try
    else
      let vc_hi = vc_try
    end
  end
  let search = search + 1
end
let vc_v = (vc_lo + vc_hi) / 2
alter vvc dc = vc_v
print vc_v

* Operating point check
op
let out_cm_v = (v(outp) + v(outn)) / 2
print out_cm_v
if abs(out_cm_v - 0.875) > 0.1
  echo "error: the output common mode sits at $&out_cm_v V, far from vcm"
  quit 1
end

* Return ratio of each node, read by python -m yamgmc loop
ac dec 50 10k 1g
write cmloop.raw v(trim1) v(gates1) v(trim2) v(gates2) v(trim3) v(gates3)
.endc
.end
