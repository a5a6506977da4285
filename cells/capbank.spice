* ----------------------------------------------------------------------------
* capbank.spice  4-bit binary MIM bank, p-n and vss branches
* ----------------------------------------------------------------------------
.subckt capbank p n code3 code2 code1 code0 vdd vss pn_w=2 gnd_w=4 tg_w=0.42 sw_w=0.42

* ============================================================================
* p-n branches
* ============================================================================
* Each bit is two half branches in mirror, p-MIM-a-gate-n and n-MIM-b-gate-p,
* so the plate and junction loads of a and b fall equally on p and n in both
* states. An off bit has its plates held on p and n through the hold devices,
* so no node floats and the MIM carries no voltage.

* Bit capacitors are 2^k unit squares per half branch. One square per bit
* would lose the binary ratio at the corners, where the kit's edge term moves.
xca0_0  a0  p   sky130_fd_pr__cap_mim_m3_1 w={pn_w} l={pn_w}
xcb0_0  b0  n   sky130_fd_pr__cap_mim_m3_1 w={pn_w} l={pn_w}

xca1_0  a1  p   sky130_fd_pr__cap_mim_m3_1 w={pn_w} l={pn_w}
xca1_1  a1  p   sky130_fd_pr__cap_mim_m3_1 w={pn_w} l={pn_w}
xcb1_0  b1  n   sky130_fd_pr__cap_mim_m3_1 w={pn_w} l={pn_w}
xcb1_1  b1  n   sky130_fd_pr__cap_mim_m3_1 w={pn_w} l={pn_w}

xca2_0  a2  p   sky130_fd_pr__cap_mim_m3_1 w={pn_w} l={pn_w}
xca2_1  a2  p   sky130_fd_pr__cap_mim_m3_1 w={pn_w} l={pn_w}
xca2_2  a2  p   sky130_fd_pr__cap_mim_m3_1 w={pn_w} l={pn_w}
xca2_3  a2  p   sky130_fd_pr__cap_mim_m3_1 w={pn_w} l={pn_w}
xcb2_0  b2  n   sky130_fd_pr__cap_mim_m3_1 w={pn_w} l={pn_w}
xcb2_1  b2  n   sky130_fd_pr__cap_mim_m3_1 w={pn_w} l={pn_w}
xcb2_2  b2  n   sky130_fd_pr__cap_mim_m3_1 w={pn_w} l={pn_w}
xcb2_3  b2  n   sky130_fd_pr__cap_mim_m3_1 w={pn_w} l={pn_w}

xca3_0  a3  p   sky130_fd_pr__cap_mim_m3_1 w={pn_w} l={pn_w}
xca3_1  a3  p   sky130_fd_pr__cap_mim_m3_1 w={pn_w} l={pn_w}
xca3_2  a3  p   sky130_fd_pr__cap_mim_m3_1 w={pn_w} l={pn_w}
xca3_3  a3  p   sky130_fd_pr__cap_mim_m3_1 w={pn_w} l={pn_w}
xca3_4  a3  p   sky130_fd_pr__cap_mim_m3_1 w={pn_w} l={pn_w}
xca3_5  a3  p   sky130_fd_pr__cap_mim_m3_1 w={pn_w} l={pn_w}
xca3_6  a3  p   sky130_fd_pr__cap_mim_m3_1 w={pn_w} l={pn_w}
xca3_7  a3  p   sky130_fd_pr__cap_mim_m3_1 w={pn_w} l={pn_w}
xcb3_0  b3  n   sky130_fd_pr__cap_mim_m3_1 w={pn_w} l={pn_w}
xcb3_1  b3  n   sky130_fd_pr__cap_mim_m3_1 w={pn_w} l={pn_w}
xcb3_2  b3  n   sky130_fd_pr__cap_mim_m3_1 w={pn_w} l={pn_w}
xcb3_3  b3  n   sky130_fd_pr__cap_mim_m3_1 w={pn_w} l={pn_w}
xcb3_4  b3  n   sky130_fd_pr__cap_mim_m3_1 w={pn_w} l={pn_w}
xcb3_5  b3  n   sky130_fd_pr__cap_mim_m3_1 w={pn_w} l={pn_w}
xcb3_6  b3  n   sky130_fd_pr__cap_mim_m3_1 w={pn_w} l={pn_w}
xcb3_7  b3  n   sky130_fd_pr__cap_mim_m3_1 w={pn_w} l={pn_w}

* gate NMOS, width doubling per bit so every branch has the same Ron*C
xna0    a0  code0   n   vss  sky130_fd_pr__nfet_01v8_lvt w={tg_w} l=0.15 ad={0.29*tg_w} as={0.29*tg_w} pd={2*(0.29+tg_w)} ps={2*(0.29+tg_w)}
xnb0    b0  code0   p   vss  sky130_fd_pr__nfet_01v8_lvt w={tg_w} l=0.15 ad={0.29*tg_w} as={0.29*tg_w} pd={2*(0.29+tg_w)} ps={2*(0.29+tg_w)}
xna1    a1  code1   n   vss  sky130_fd_pr__nfet_01v8_lvt w={2*tg_w} l=0.15 ad={0.29*2*tg_w} as={0.29*2*tg_w} pd={2*(0.29+2*tg_w)} ps={2*(0.29+2*tg_w)}
xnb1    b1  code1   p   vss  sky130_fd_pr__nfet_01v8_lvt w={2*tg_w} l=0.15 ad={0.29*2*tg_w} as={0.29*2*tg_w} pd={2*(0.29+2*tg_w)} ps={2*(0.29+2*tg_w)}
xna2    a2  code2   n   vss  sky130_fd_pr__nfet_01v8_lvt w={4*tg_w} l=0.15 ad={0.29*4*tg_w} as={0.29*4*tg_w} pd={2*(0.29+4*tg_w)} ps={2*(0.29+4*tg_w)}
xnb2    b2  code2   p   vss  sky130_fd_pr__nfet_01v8_lvt w={4*tg_w} l=0.15 ad={0.29*4*tg_w} as={0.29*4*tg_w} pd={2*(0.29+4*tg_w)} ps={2*(0.29+4*tg_w)}
xna3    a3  code3   n   vss  sky130_fd_pr__nfet_01v8_lvt w={8*tg_w} l=0.15 ad={0.29*8*tg_w} as={0.29*8*tg_w} pd={2*(0.29+8*tg_w)} ps={2*(0.29+8*tg_w)}
xnb3    b3  code3   p   vss  sky130_fd_pr__nfet_01v8_lvt w={8*tg_w} l=0.15 ad={0.29*8*tg_w} as={0.29*8*tg_w} pd={2*(0.29+8*tg_w)} ps={2*(0.29+8*tg_w)}

* gate PMOS, twice the NMOS width to keep Ron flat over vcm +/- 0.1 V
xpa0    a0  codeb0  n   vdd  sky130_fd_pr__pfet_01v8_lvt w={2*tg_w} l=0.35 ad={0.29*2*tg_w} as={0.29*2*tg_w} pd={2*(0.29+2*tg_w)} ps={2*(0.29+2*tg_w)}
xpb0    b0  codeb0  p   vdd  sky130_fd_pr__pfet_01v8_lvt w={2*tg_w} l=0.35 ad={0.29*2*tg_w} as={0.29*2*tg_w} pd={2*(0.29+2*tg_w)} ps={2*(0.29+2*tg_w)}
xpa1    a1  codeb1  n   vdd  sky130_fd_pr__pfet_01v8_lvt w={4*tg_w} l=0.35 ad={0.29*4*tg_w} as={0.29*4*tg_w} pd={2*(0.29+4*tg_w)} ps={2*(0.29+4*tg_w)}
xpb1    b1  codeb1  p   vdd  sky130_fd_pr__pfet_01v8_lvt w={4*tg_w} l=0.35 ad={0.29*4*tg_w} as={0.29*4*tg_w} pd={2*(0.29+4*tg_w)} ps={2*(0.29+4*tg_w)}
xpa2    a2  codeb2  n   vdd  sky130_fd_pr__pfet_01v8_lvt w={8*tg_w} l=0.35 ad={0.29*8*tg_w} as={0.29*8*tg_w} pd={2*(0.29+8*tg_w)} ps={2*(0.29+8*tg_w)}
xpb2    b2  codeb2  p   vdd  sky130_fd_pr__pfet_01v8_lvt w={8*tg_w} l=0.35 ad={0.29*8*tg_w} as={0.29*8*tg_w} pd={2*(0.29+8*tg_w)} ps={2*(0.29+8*tg_w)}
xpa3    a3  codeb3  n   vdd  sky130_fd_pr__pfet_01v8_lvt w={16*tg_w} l=0.35 ad={0.29*16*tg_w} as={0.29*16*tg_w} pd={2*(0.29+16*tg_w)} ps={2*(0.29+16*tg_w)}
xpb3    b3  codeb3  p   vdd  sky130_fd_pr__pfet_01v8_lvt w={16*tg_w} l=0.35 ad={0.29*16*tg_w} as={0.29*16*tg_w} pd={2*(0.29+16*tg_w)} ps={2*(0.29+16*tg_w)}

* plate holds, minimum size because they only set the DC level of an off plate
xha0    a0  codeb0  p   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhb0    b0  codeb0  n   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xha1    a1  codeb1  p   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhb1    b1  codeb1  n   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xha2    a2  codeb2  p   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhb2    b2  codeb2  n   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xha3    a3  codeb3  p   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhb3    b3  codeb3  n   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ============================================================================
* vss branches
* ============================================================================
* Pairs from p and n to vss scale the common-mode capacitance of the node with
* its differential capacitance. The switch source sits on vss, so one NMOS
* with the full supply on its gate does the work of a transmission gate.
xcg0_0  g0  p   sky130_fd_pr__cap_mim_m3_1 w={gnd_w} l={gnd_w}
xch0_0  h0  n   sky130_fd_pr__cap_mim_m3_1 w={gnd_w} l={gnd_w}

xcg1_0  g1  p   sky130_fd_pr__cap_mim_m3_1 w={gnd_w} l={gnd_w}
xcg1_1  g1  p   sky130_fd_pr__cap_mim_m3_1 w={gnd_w} l={gnd_w}
xch1_0  h1  n   sky130_fd_pr__cap_mim_m3_1 w={gnd_w} l={gnd_w}
xch1_1  h1  n   sky130_fd_pr__cap_mim_m3_1 w={gnd_w} l={gnd_w}

xcg2_0  g2  p   sky130_fd_pr__cap_mim_m3_1 w={gnd_w} l={gnd_w}
xcg2_1  g2  p   sky130_fd_pr__cap_mim_m3_1 w={gnd_w} l={gnd_w}
xcg2_2  g2  p   sky130_fd_pr__cap_mim_m3_1 w={gnd_w} l={gnd_w}
xcg2_3  g2  p   sky130_fd_pr__cap_mim_m3_1 w={gnd_w} l={gnd_w}
xch2_0  h2  n   sky130_fd_pr__cap_mim_m3_1 w={gnd_w} l={gnd_w}
xch2_1  h2  n   sky130_fd_pr__cap_mim_m3_1 w={gnd_w} l={gnd_w}
xch2_2  h2  n   sky130_fd_pr__cap_mim_m3_1 w={gnd_w} l={gnd_w}
xch2_3  h2  n   sky130_fd_pr__cap_mim_m3_1 w={gnd_w} l={gnd_w}

xcg3_0  g3  p   sky130_fd_pr__cap_mim_m3_1 w={gnd_w} l={gnd_w}
xcg3_1  g3  p   sky130_fd_pr__cap_mim_m3_1 w={gnd_w} l={gnd_w}
xcg3_2  g3  p   sky130_fd_pr__cap_mim_m3_1 w={gnd_w} l={gnd_w}
xcg3_3  g3  p   sky130_fd_pr__cap_mim_m3_1 w={gnd_w} l={gnd_w}
xcg3_4  g3  p   sky130_fd_pr__cap_mim_m3_1 w={gnd_w} l={gnd_w}
xcg3_5  g3  p   sky130_fd_pr__cap_mim_m3_1 w={gnd_w} l={gnd_w}
xcg3_6  g3  p   sky130_fd_pr__cap_mim_m3_1 w={gnd_w} l={gnd_w}
xcg3_7  g3  p   sky130_fd_pr__cap_mim_m3_1 w={gnd_w} l={gnd_w}
xch3_0  h3  n   sky130_fd_pr__cap_mim_m3_1 w={gnd_w} l={gnd_w}
xch3_1  h3  n   sky130_fd_pr__cap_mim_m3_1 w={gnd_w} l={gnd_w}
xch3_2  h3  n   sky130_fd_pr__cap_mim_m3_1 w={gnd_w} l={gnd_w}
xch3_3  h3  n   sky130_fd_pr__cap_mim_m3_1 w={gnd_w} l={gnd_w}
xch3_4  h3  n   sky130_fd_pr__cap_mim_m3_1 w={gnd_w} l={gnd_w}
xch3_5  h3  n   sky130_fd_pr__cap_mim_m3_1 w={gnd_w} l={gnd_w}
xch3_6  h3  n   sky130_fd_pr__cap_mim_m3_1 w={gnd_w} l={gnd_w}
xch3_7  h3  n   sky130_fd_pr__cap_mim_m3_1 w={gnd_w} l={gnd_w}

* vss switches, width doubling per bit
xsg0    g0  code0   vss vss  sky130_fd_pr__nfet_01v8_lvt w={sw_w} l=0.15 ad={0.29*sw_w} as={0.29*sw_w} pd={2*(0.29+sw_w)} ps={2*(0.29+sw_w)}
xsh0    h0  code0   vss vss  sky130_fd_pr__nfet_01v8_lvt w={sw_w} l=0.15 ad={0.29*sw_w} as={0.29*sw_w} pd={2*(0.29+sw_w)} ps={2*(0.29+sw_w)}
xsg1    g1  code1   vss vss  sky130_fd_pr__nfet_01v8_lvt w={2*sw_w} l=0.15 ad={0.29*2*sw_w} as={0.29*2*sw_w} pd={2*(0.29+2*sw_w)} ps={2*(0.29+2*sw_w)}
xsh1    h1  code1   vss vss  sky130_fd_pr__nfet_01v8_lvt w={2*sw_w} l=0.15 ad={0.29*2*sw_w} as={0.29*2*sw_w} pd={2*(0.29+2*sw_w)} ps={2*(0.29+2*sw_w)}
xsg2    g2  code2   vss vss  sky130_fd_pr__nfet_01v8_lvt w={4*sw_w} l=0.15 ad={0.29*4*sw_w} as={0.29*4*sw_w} pd={2*(0.29+4*sw_w)} ps={2*(0.29+4*sw_w)}
xsh2    h2  code2   vss vss  sky130_fd_pr__nfet_01v8_lvt w={4*sw_w} l=0.15 ad={0.29*4*sw_w} as={0.29*4*sw_w} pd={2*(0.29+4*sw_w)} ps={2*(0.29+4*sw_w)}
xsg3    g3  code3   vss vss  sky130_fd_pr__nfet_01v8_lvt w={8*sw_w} l=0.15 ad={0.29*8*sw_w} as={0.29*8*sw_w} pd={2*(0.29+8*sw_w)} ps={2*(0.29+8*sw_w)}
xsh3    h3  code3   vss vss  sky130_fd_pr__nfet_01v8_lvt w={8*sw_w} l=0.15 ad={0.29*8*sw_w} as={0.29*8*sw_w} pd={2*(0.29+8*sw_w)} ps={2*(0.29+8*sw_w)}

* plate holds
xhg0    g0  codeb0  p   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhh0    h0  codeb0  n   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhg1    g1  codeb1  p   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhh1    h1  codeb1  n   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhg2    g2  codeb2  p   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhh2    h2  codeb2  n   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhg3    g3  codeb3  p   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhh3    h3  codeb3  n   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* estimated plate and wire loads, 1% of each MIM
cpa0    a0  vss  {0.02f*(pn_w+0.15)*(pn_w+0.15)}
cpb0    b0  vss  {0.02f*(pn_w+0.15)*(pn_w+0.15)}
cpa1    a1  vss  {0.04f*(pn_w+0.15)*(pn_w+0.15)}
cpb1    b1  vss  {0.04f*(pn_w+0.15)*(pn_w+0.15)}
cpa2    a2  vss  {0.08f*(pn_w+0.15)*(pn_w+0.15)}
cpb2    b2  vss  {0.08f*(pn_w+0.15)*(pn_w+0.15)}
cpa3    a3  vss  {0.16f*(pn_w+0.15)*(pn_w+0.15)}
cpb3    b3  vss  {0.16f*(pn_w+0.15)*(pn_w+0.15)}
cpg0    g0  vss  {0.02f*(gnd_w+0.15)*(gnd_w+0.15)}
cph0    h0  vss  {0.02f*(gnd_w+0.15)*(gnd_w+0.15)}
cpg1    g1  vss  {0.04f*(gnd_w+0.15)*(gnd_w+0.15)}
cph1    h1  vss  {0.04f*(gnd_w+0.15)*(gnd_w+0.15)}
cpg2    g2  vss  {0.08f*(gnd_w+0.15)*(gnd_w+0.15)}
cph2    h2  vss  {0.08f*(gnd_w+0.15)*(gnd_w+0.15)}
cpg3    g3  vss  {0.16f*(gnd_w+0.15)*(gnd_w+0.15)}
cph3    h3  vss  {0.16f*(gnd_w+0.15)*(gnd_w+0.15)}

* ============================================================================
* Code inverters
* ============================================================================
* minimum size, the pins are static and each inverter drives six gates
xip0    codeb0 code0   vdd vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
xin0    codeb0 code0   vss vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xip1    codeb1 code1   vdd vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
xin1    codeb1 code1   vss vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xip2    codeb2 code2   vdd vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
xin2    codeb2 code2   vss vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xip3    codeb3 code3   vdd vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
xin3    codeb3 code3   vss vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends capbank
