* ----------------------------------------------------------------------------
* yamgmc.spice  third-order elliptic Gm-C low-pass filter
* ----------------------------------------------------------------------------

* ============================================================================
* Capacitor sizes from design/ladder.py
* ============================================================================
.param c1_fixed_w = 5.98   c1_lsb_w = 1.16  c1_nominal = 0.3571p
.param cl_fixed_w = 3.74   cl_lsb_w = 0.68  cl_nominal = 0.1435p
.param c3_fixed_w = 15.74  c3_lsb_w = 3.24  c3_nominal = 2.3961p
.param c2_w       = 13.76
.param cg1_w = 35.21  cg2_w = 42.28  cg3_w = 22.21

.subckt yamgmc inp inn outp outn vc vcm iref code3 code2 code1 code0 vdd vss

* ============================================================================
* Transconductors
* ============================================================================
* input, two units for 0 dB passband gain
xgina   inp   inn   n1p   n1n   vcb vcm bn bp bl bc vdd vss  gm_core
xginb   inp   inn   n1p   n1n   vcb vcm bn bp bl bc vdd vss  gm_core

* source and load terminations, outputs crossed onto their own inputs
xgs     n1p   n1n   n1n   n1p   vcb vcm bn bp bl bc vdd vss  gm_core
xgl     outp  outn  outn  outp  vcb vcm bn bp bl bc vdd vss  gm_core

* gyrator for L2, forward G12 and G23, inverting G21 and G32
x12     n1p   n1n   n2p   n2n   vcb vcm bn bp bl bc vdd vss  gm_core
x21     n2p   n2n   n1n   n1p   vcb vcm bn bp bl bc vdd vss  gm_core
x23     n2p   n2n   outp  outn  vcb vcm bn bp bl bc vdd vss  gm_core
x32     outp  outn  n2n   n2p   vcb vcm bn bp bl bc vdd vss  gm_core

* ============================================================================
* Node capacitors
* ============================================================================
* Fixed MIMs are drawn p to n as four squares, two of them reversed so that
* each side sees the same plate.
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

* C2, floating from node 1 to node 3 on each side
xc2p    n1p   outp  sky130_fd_pr__cap_mim_m3_1 w={c2_w} l={c2_w}
xc2n    n1n   outn  sky130_fd_pr__cap_mim_m3_1 w={c2_w} l={c2_w}

* trim banks
xbank1  n1p   n1n   code3 code2 code1 code0 vdd vss  capbank lsb_w={c1_lsb_w}
xbank2  n2p   n2n   code3 code2 code1 code0 vdd vss  capbank lsb_w={cl_lsb_w}
xbank3  outp  outn  code3 code2 code1 code0 vdd vss  capbank lsb_w={c3_lsb_w}

* Common-mode capacitance to vss, taken from the p-n MIMs above, slows the
* CMFB loops to a 20 MHz crossover.
xcg1pa  n1p   vss   sky130_fd_pr__cap_mim_m3_1 w={cg1_w} l={cg1_w}
xcg1pb  n1p   vss   sky130_fd_pr__cap_mim_m3_1 w={cg1_w} l={cg1_w}
xcg1na  n1n   vss   sky130_fd_pr__cap_mim_m3_1 w={cg1_w} l={cg1_w}
xcg1nb  n1n   vss   sky130_fd_pr__cap_mim_m3_1 w={cg1_w} l={cg1_w}
xcg2p   n2p   vss   sky130_fd_pr__cap_mim_m3_1 w={cg2_w} l={cg2_w}
xcg2n   n2n   vss   sky130_fd_pr__cap_mim_m3_1 w={cg2_w} l={cg2_w}
xcg3p   outp  vss   sky130_fd_pr__cap_mim_m3_1 w={cg3_w} l={cg3_w}
xcg3n   outn  vss   sky130_fd_pr__cap_mim_m3_1 w={cg3_w} l={cg3_w}

* estimated wire loads
cw1p    n1p   vss   50f
cw1n    n1n   vss   50f
cw2p    n2p   vss   50f
cw2n    n2n   vss   50f
cw3p    outp  vss   50f
cw3n    outn  vss   50f

* ============================================================================
* Bias and tuning
* ============================================================================
xbias   iref  vcm   vcb   bn    bp    bl    bc    ivc   vdd   vss  bias
xvcbuf  vc    vcb   vcb   ivc   vdd   vss   vcbuf

.ends yamgmc
