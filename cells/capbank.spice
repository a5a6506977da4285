* ----------------------------------------------------------------------------
* capbank.spice  4-bit binary MIM bank with LVT transmission gates
* ----------------------------------------------------------------------------
.subckt capbank p n code3 code2 code1 code0 vdd vss lsb_w=4

* ============================================================================
* Switched branches
* ============================================================================
* Each bit is two half branches in mirror, p-MIM-a-gate-n and n-MIM-b-gate-p,
* so the plate and junction loads of a and b fall equally on p and n in both
* states. An off bit has its plates held on p and n through the hold devices,
* so no node floats and the MIM carries no voltage.

* Bit capacitors are 2^k unit squares per half branch. One square per bit
* would lose the binary ratio at the corners, where the kit's edge term moves.
xca0_0   a0  p   sky130_fd_pr__cap_mim_m3_1 w={lsb_w} l={lsb_w}
xcb0_0   b0  n   sky130_fd_pr__cap_mim_m3_1 w={lsb_w} l={lsb_w}

xca1_0   a1  p   sky130_fd_pr__cap_mim_m3_1 w={lsb_w} l={lsb_w}
xca1_1   a1  p   sky130_fd_pr__cap_mim_m3_1 w={lsb_w} l={lsb_w}
xcb1_0   b1  n   sky130_fd_pr__cap_mim_m3_1 w={lsb_w} l={lsb_w}
xcb1_1   b1  n   sky130_fd_pr__cap_mim_m3_1 w={lsb_w} l={lsb_w}

xca2_0   a2  p   sky130_fd_pr__cap_mim_m3_1 w={lsb_w} l={lsb_w}
xca2_1   a2  p   sky130_fd_pr__cap_mim_m3_1 w={lsb_w} l={lsb_w}
xca2_2   a2  p   sky130_fd_pr__cap_mim_m3_1 w={lsb_w} l={lsb_w}
xca2_3   a2  p   sky130_fd_pr__cap_mim_m3_1 w={lsb_w} l={lsb_w}
xcb2_0   b2  n   sky130_fd_pr__cap_mim_m3_1 w={lsb_w} l={lsb_w}
xcb2_1   b2  n   sky130_fd_pr__cap_mim_m3_1 w={lsb_w} l={lsb_w}
xcb2_2   b2  n   sky130_fd_pr__cap_mim_m3_1 w={lsb_w} l={lsb_w}
xcb2_3   b2  n   sky130_fd_pr__cap_mim_m3_1 w={lsb_w} l={lsb_w}

xca3_0   a3  p   sky130_fd_pr__cap_mim_m3_1 w={lsb_w} l={lsb_w}
xca3_1   a3  p   sky130_fd_pr__cap_mim_m3_1 w={lsb_w} l={lsb_w}
xca3_2   a3  p   sky130_fd_pr__cap_mim_m3_1 w={lsb_w} l={lsb_w}
xca3_3   a3  p   sky130_fd_pr__cap_mim_m3_1 w={lsb_w} l={lsb_w}
xca3_4   a3  p   sky130_fd_pr__cap_mim_m3_1 w={lsb_w} l={lsb_w}
xca3_5   a3  p   sky130_fd_pr__cap_mim_m3_1 w={lsb_w} l={lsb_w}
xca3_6   a3  p   sky130_fd_pr__cap_mim_m3_1 w={lsb_w} l={lsb_w}
xca3_7   a3  p   sky130_fd_pr__cap_mim_m3_1 w={lsb_w} l={lsb_w}
xcb3_0   b3  n   sky130_fd_pr__cap_mim_m3_1 w={lsb_w} l={lsb_w}
xcb3_1   b3  n   sky130_fd_pr__cap_mim_m3_1 w={lsb_w} l={lsb_w}
xcb3_2   b3  n   sky130_fd_pr__cap_mim_m3_1 w={lsb_w} l={lsb_w}
xcb3_3   b3  n   sky130_fd_pr__cap_mim_m3_1 w={lsb_w} l={lsb_w}
xcb3_4   b3  n   sky130_fd_pr__cap_mim_m3_1 w={lsb_w} l={lsb_w}
xcb3_5   b3  n   sky130_fd_pr__cap_mim_m3_1 w={lsb_w} l={lsb_w}
xcb3_6   b3  n   sky130_fd_pr__cap_mim_m3_1 w={lsb_w} l={lsb_w}
xcb3_7   b3  n   sky130_fd_pr__cap_mim_m3_1 w={lsb_w} l={lsb_w}

* gate NMOS, width doubles per bit so every branch has the same Ron*C,
* sized for 200 MHz at ss_cold with margin
xna0    a0  code0   n   vss  sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnb0    b0  code0   p   vss  sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xna1    a1  code1   n   vss  sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xnb1    b1  code1   p   vss  sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xna2    a2  code2   n   vss  sky130_fd_pr__nfet_01v8_lvt w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.30 ps=7.30
xnb2    b2  code2   p   vss  sky130_fd_pr__nfet_01v8_lvt w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.30 ps=7.30
xna3    a3  code3   n   vss  sky130_fd_pr__nfet_01v8_lvt w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02
xnb3    b3  code3   p   vss  sky130_fd_pr__nfet_01v8_lvt w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02

* gate PMOS, twice the NMOS width to keep Ron flat over vcm +/- 0.1 V
xpa0    a0  codeb0  n   vdd  sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.487 as=0.487 pd=3.94 ps=3.94
xpb0    b0  codeb0  p   vdd  sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.487 as=0.487 pd=3.94 ps=3.94
xpa1    a1  codeb1  n   vdd  sky130_fd_pr__pfet_01v8_lvt w=3.36 l=0.35 ad=0.974 as=0.974 pd=7.30 ps=7.30
xpb1    b1  codeb1  p   vdd  sky130_fd_pr__pfet_01v8_lvt w=3.36 l=0.35 ad=0.974 as=0.974 pd=7.30 ps=7.30
xpa2    a2  codeb2  n   vdd  sky130_fd_pr__pfet_01v8_lvt w=6.72 l=0.35 ad=1.949 as=1.949 pd=14.02 ps=14.02
xpb2    b2  codeb2  p   vdd  sky130_fd_pr__pfet_01v8_lvt w=6.72 l=0.35 ad=1.949 as=1.949 pd=14.02 ps=14.02
xpa3    a3  codeb3  n   vdd  sky130_fd_pr__pfet_01v8_lvt w=13.44 l=0.35 ad=3.898 as=3.898 pd=27.46 ps=27.46
xpb3    b3  codeb3  p   vdd  sky130_fd_pr__pfet_01v8_lvt w=13.44 l=0.35 ad=3.898 as=3.898 pd=27.46 ps=27.46

* plate holds, minimum size because they only set the DC level of an off plate
xha0    a0  codeb0  p   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhb0    b0  codeb0  n   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xha1    a1  codeb1  p   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhb1    b1  codeb1  n   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xha2    a2  codeb2  p   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhb2    b2  codeb2  n   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xha3    a3  codeb3  p   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhb3    b3  codeb3  n   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* estimated plate and wire loads, 1% of each MIM
cpa0    a0  vss  {0.02f*(lsb_w+0.15)*(lsb_w+0.15)}
cpb0    b0  vss  {0.02f*(lsb_w+0.15)*(lsb_w+0.15)}
cpa1    a1  vss  {0.04f*(lsb_w+0.15)*(lsb_w+0.15)}
cpb1    b1  vss  {0.04f*(lsb_w+0.15)*(lsb_w+0.15)}
cpa2    a2  vss  {0.08f*(lsb_w+0.15)*(lsb_w+0.15)}
cpb2    b2  vss  {0.08f*(lsb_w+0.15)*(lsb_w+0.15)}
cpa3    a3  vss  {0.16f*(lsb_w+0.15)*(lsb_w+0.15)}
cpb3    b3  vss  {0.16f*(lsb_w+0.15)*(lsb_w+0.15)}

* ============================================================================
* Code inverters
* ============================================================================
* minimum size, the pins are static and each inverter drives four gates
xip0    codeb0 code0   vdd vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
xin0    codeb0 code0   vss vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xip1    codeb1 code1   vdd vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
xin1    codeb1 code1   vss vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xip2    codeb2 code2   vdd vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
xin2    codeb2 code2   vss vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xip3    codeb3 code3   vdd vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
xin3    codeb3 code3   vss vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends capbank
