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

* Node common modes as the starting guess of every operating point, since the
* ladder's common mode has more than one DC solution
.nodeset v(xdut.n1p)={vcm} v(xdut.n1n)={vcm} v(xdut.n2p)={vcm} v(xdut.n2n)={vcm} v(outp)={vcm} v(outn)={vcm}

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
xmkt    kt    bn    vss   vss   sky130_fd_pr__nfet_01v8     w=20  l=4    nf=2  ad=4.35  as=4.35  pd=30.87 ps=30.87
xmk1    kd1   cm    kt    vss   sky130_fd_pr__nfet_01v8_lvt w=2.5 l=1    nf=1  ad=0.725 as=0.725 pd=5.58  ps=5.58
xmk2    kd2   vcm   kt    vss   sky130_fd_pr__nfet_01v8_lvt w=2.5 l=1    nf=1  ad=0.725 as=0.725 pd=5.58  ps=5.58
xmkd1   kd1   kd1   vdd   vdd   sky130_fd_pr__pfet_01v8     w=10  l=2    nf=1  ad=2.9   as=2.9   pd=20.58 ps=20.58
xmkd2   kd2   kd2   vdd   vdd   sky130_fd_pr__pfet_01v8     w=10  l=2    nf=1  ad=2.9   as=2.9   pd=20.58 ps=20.58
xmkc1   qa    kd1   vdd   vdd   sky130_fd_pr__pfet_01v8     w=10  l=2    nf=1  ad=2.9   as=2.9   pd=20.58 ps=20.58
xmkr1   qa    bn    vss   vss   sky130_fd_pr__nfet_01v8     w=16  l=4    nf=2  ad=3.48  as=3.48  pd=24.87 ps=24.87
xmkq    qa    qa    vss   vss   sky130_fd_pr__nfet_01v8     w=1.25 l=0.5  nf=1  ad=0.3625 as=0.3625 pd=3.08  ps=3.08
xmdnp   outp  qa    vss   vss   sky130_fd_pr__nfet_01v8     w=25  l=0.5  nf=5  ad=4.35  as=4.35  pd=31.74 ps=31.74
xmdnn   outn  qa    vss   vss   sky130_fd_pr__nfet_01v8     w=25  l=0.5  nf=5  ad=4.35  as=4.35  pd=31.74 ps=31.74
xmlt    lt    bp    vdd   vdd   sky130_fd_pr__pfet_01v8     w=45  l=4    nf=3  ad=8.7   as=8.7   pd=61.16 ps=61.16
xml1    ld1   cm    lt    lt    sky130_fd_pr__pfet_01v8_lvt w=40  l=0.5  nf=10 ad=6.38  as=6.38  pd=47.19 ps=47.19
xml2    ld2   vcm   lt    lt    sky130_fd_pr__pfet_01v8_lvt w=40  l=0.5  nf=10 ad=6.38  as=6.38  pd=47.19 ps=47.19
xmld1   ld1   ld1   vss   vss   sky130_fd_pr__nfet_01v8     w=10  l=2    nf=1  ad=2.9   as=2.9   pd=20.58 ps=20.58
xmld2   ld2   ld2   vss   vss   sky130_fd_pr__nfet_01v8     w=10  l=2    nf=1  ad=2.9   as=2.9   pd=20.58 ps=20.58
xmlc1   qd    ld1   vss   vss   sky130_fd_pr__nfet_01v8     w=10  l=2    nf=1  ad=2.9   as=2.9   pd=20.58 ps=20.58
xmlr1   qd    bp    vdd   vdd   sky130_fd_pr__pfet_01v8     w=36  l=4    nf=3  ad=6.96  as=6.96  pd=49.16 ps=49.16
xmlq    qd    qd    vdd   vdd   sky130_fd_pr__pfet_01v8     w=5   l=0.5  nf=1  ad=1.45  as=1.45  pd=10.58 ps=10.58
xmupp   outp  qd    vdd   vdd   sky130_fd_pr__pfet_01v8     w=30  l=0.5  nf=15 ad=4.64  as=4.64  pd=36.64 ps=36.64
xmupn   outn  qd    vdd   vdd   sky130_fd_pr__pfet_01v8     w=30  l=0.5  nf=15 ad=4.64  as=4.64  pd=36.64 ps=36.64
cwtrim trim vss 62f
cwcm cm vss 113f
cwqa qa vss 77f
cwqd qd vss 89f
cwoutp outp vss 135f
cwoutn outn vss 135f
.ends gm_core_open

.subckt yamgmc_open inp inn outp outn vc vcm iref code3 code2 code1 code0 vdd vss
xgina inp inn n1p n1n vcb vcm bn bp bl bc vdd vss gm_core_open
xginb inp inn n1p n1n vcb vcm bn bp bl bc vdd vss gm_core_open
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
