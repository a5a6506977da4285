yamgmc common-mode loop gain of nodes 1, 2 and 3
* ----------------------------------------------------------------------------
* cmloop.sp  CMFB return ratio, every loop of a node opened
* ----------------------------------------------------------------------------
* Written by design/cmloop_deck.py from cells/gm_core.spice, cells/yamgmc.spice
* and benches/testbench.inc; edit the generator, not this file. The units are
* the schematic of gm_core, since a drawn core has no trim line to open.
.include ../cells/yamgmc.spice
.include ../cells/tcell.spice
.include ../cells/cmfb.spice
.include code.sp

.param vcm=0.875 vc_start=0.73 iref_scale=1

* Supplies and references
vsupply  vdd     0  {vdd}
vground  vss     0  0
vref     vcmsrc  0  {vcm}
rref     vcmsrc  vcm  1k
vincm    incm    vcmsrc  dc 0
iiref    vdd     iref  {10u*iref_scale}
riref    vdd     iref  20meg
vvc      vcsrc   0  {vc_start}
rvc      vcsrc   vc  1k

* Capacitor code, static CMOS levels
vcode3   c3src  0  {code3*vdd}
vcode2   c2src  0  {code2*vdd}
vcode1   c1src  0  {code1*vdd}
vcode0   c0src  0  {code0*vdd}
rcode3   c3src  code3  1k
rcode2   c2src  code2  1k
rcode1   c1src  code1  1k
rcode0   c0src  code0  1k

* Filter under test
xdut inp inn outp outn vc vcm iref code3 code2 code1 code0 vdd vss yamgmc_open

* Source impedance and next-stage load
rsp      sp    inp  500  noisy=0
rsn      sn    inn  500  noisy=0
cloadp   outp  vss  0.5p
cloadn   outn  vss  0.5p

* Corner solutions as the starting guess of every operating point, since the
* ladder's common mode has more than one DC solution and gmin stepping from a
* poor guess can land on the other one

* Differential drive, switched off while a loop is measured
vsp  sp  vcmsrc  dc 0  ac 0.5
vsn  sn  vcmsrc  dc 0  ac 0.5 180

* ----------------------------------------------------------------------------
* Opened unit and top
* ----------------------------------------------------------------------------
.subckt gm_core_open inp inn outp outn vcb vcm bn bp bl bc vdd vss
xtcell inp inn outp outn vcb gates bn bp bl bc vdd vss tcell
vinject gates trim dc 0 ac 0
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
cwtrim trim vss 62f
cwcm cm vss 113f
cwqa qa vss 77f
cwqd qd vss 89f
cwoutp outp vss 135f
cwoutn outn vss 135f
.ends gm_core_open

.subckt yamgmc_open inp inn outp outn vc vcm iref code3 code2 code1 code0 vdd vss
xgina inp inn n1p n1n vcbi vcm bn bp bl bc vdd vss gm_core_open
xginb inp inn n1p n1n vcbi vcm bn bp bl bc vdd vss gm_core_open
xgs n1p n1n n1n n1p vcb vcm bn bp bl bc vdd vss gm_core_open
xgl outp outn outn outp vcb vcm bn bp bl bc vdd vss gm_core_open
x12 n1p n1n n2p n2n vcb vcm bn bp bl bc vdd vss gm_core_open
x21 n2p n2n n1n n1p vcb vcm bn bp bl bc vdd vss gm_core_open
x23 n2p n2n outp outn vcb vcm bn bp bl bc vdd vss gm_core_open
x32 outp outn n2n n2p vcb vcm bn bp bl bc vdd vss gm_core_open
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
.ends yamgmc_open

.save v(xdut.xgina.trim) v(xdut.xgina.gates) v(xdut.x12.trim) v(xdut.x12.gates) v(xdut.xgl.trim) v(xdut.xgl.gates)

.include vcsearch.inc

.control
set num_threads=1

* Return ratio of each node, read by python -m yamgmc loop
setplot const
alter @vsp[acmag] = 0
alter @vsn[acmag] = 0

* Node 1, opened at xgina, xginb, xgs, x21
alter @v.xdut.xgina.vinject[acmag] = 1
alter @v.xdut.xginb.vinject[acmag] = 1
alter @v.xdut.xgs.vinject[acmag] = 1
alter @v.xdut.x21.vinject[acmag] = 1
ac dec 50 10k 1g
let trim1 = v(xdut.xgina.trim)
let gates1 = v(xdut.xgina.gates)
write cmloop1.raw trim1 gates1
setplot const

* Node 2, opened at x12, x32
alter @v.xdut.xgina.vinject[acmag] = 0
alter @v.xdut.xginb.vinject[acmag] = 0
alter @v.xdut.xgs.vinject[acmag] = 0
alter @v.xdut.x21.vinject[acmag] = 0
alter @v.xdut.x12.vinject[acmag] = 1
alter @v.xdut.x32.vinject[acmag] = 1
ac dec 50 10k 1g
let trim2 = v(xdut.x12.trim)
let gates2 = v(xdut.x12.gates)
write cmloop2.raw trim2 gates2
setplot const

* Node 3, opened at xgl, x23
alter @v.xdut.x12.vinject[acmag] = 0
alter @v.xdut.x32.vinject[acmag] = 0
alter @v.xdut.xgl.vinject[acmag] = 1
alter @v.xdut.x23.vinject[acmag] = 1
ac dec 50 10k 1g
let trim3 = v(xdut.xgl.trim)
let gates3 = v(xdut.xgl.gates)
write cmloop3.raw trim3 gates3
setplot const
.endc
.end
