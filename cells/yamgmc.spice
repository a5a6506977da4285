* ----------------------------------------------------------------------------
* yamgmc.spice  third-order elliptic Gm-C low-pass filter
* ----------------------------------------------------------------------------

* ============================================================================
* Capacitor sizes from design/ladder.py
* ============================================================================
* Written by design/ladder.py --write from the unit pins that design/unit_caps.py
* measures on the extracted core (0.777 pF out, 0.696 pF in, per side).
* Per node: fixed p-n squares, common-mode squares to vss, and the bank's p-n
* and vss unit squares with their switch widths (um).
.param c1_fixed_w = 4.21   c1_cm_w  = 14.64  c1_pn_w = 1.00  c1_gnd_w = 7.49  c1_tg_w = 0.42  c1_sw_w = 1.17
.param c1_total = 6.3987p
.param cl_fixed_w = 3.65   cl_cm_w  = 20.53  cl_pn_w = 1.00  cl_gnd_w = 6.87  cl_tg_w = 0.42  cl_sw_w = 0.99
.param cl_total = 5.5187p
.param c3_fixed_w = 10.11  c3_cm_w  = 15.64  c3_pn_w = 3.20  c3_gnd_w = 3.69  c3_tg_w = 1.35  c3_sw_w = 0.42
.param c3_total = 6.3987p
.param c2_w       = 12.98
.param lag2_l     = 2.30

.subckt yamgmc inp inn outp outn vc vcm iref code3 code2 code1 code0 vdd vss

* ============================================================================
* Transconductors
* ============================================================================
* input, two units for 0 dB passband gain, their P1 gates on vcbi so that
* their gm does not follow the input common mode
xgina   inp   inn   n1p   n1n   vcbi vcm bn bp bl bc vdd vss  gm_core
xginb   inp   inn   n1p   n1n   vcbi vcm bn bp bl bc vdd vss  gm_core

* source and load terminations, outputs crossed onto their own inputs
xgs     n1p   n1n   n1n   n1p   vcb vcm bn bp bl bc vdd vss  gm_core
xgl     outp  outn  outn  outp  vcb vcm bn bp bl bc vdd vss  gm_core

* gyrator for L2, forward G12 and G23, inverting G21 and G32
x12     n1p   n1n   n2p   n2n   vcb vcm bn bp bl bc vdd vss  gm_core
x21     n2lp  n2ln  n1n   n1p   vcb vcm bn bp bl bc vdd vss  gm_core
x23     n2lp  n2ln  outp  outn  vcb vcm bn bp bl bc vdd vss  gm_core
x32     outp  outn  n2n   n2p   vcb vcm bn bp bl bc vdd vss  gm_core

* Node 2 lag. G21 and G23 see node 2 through a resistor into their own input
* capacitance, which adds a lag against the lead of the units at ff_cold.
xrl2p   n2p   n2lp  vss   sky130_fd_pr__res_high_po_0p69 l={lag2_l}
xrl2n   n2n   n2ln  vss   sky130_fd_pr__res_high_po_0p69 l={lag2_l}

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

* trim banks, each stepping 2% of its node's whole per-side capacitance
xbank1  n1p   n1n   code3 code2 code1 code0 vdd vss  capbank pn_w={c1_pn_w} gnd_w={c1_gnd_w} tg_w={c1_tg_w} sw_w={c1_sw_w}
xbank2  n2p   n2n   code3 code2 code1 code0 vdd vss  capbank pn_w={cl_pn_w} gnd_w={cl_gnd_w} tg_w={cl_tg_w} sw_w={cl_sw_w}
xbank3  outp  outn  code3 code2 code1 code0 vdd vss  capbank pn_w={c3_pn_w} gnd_w={c3_gnd_w} tg_w={c3_tg_w} sw_w={c3_sw_w}

* Common-mode capacitance to vss, taken from the p-n MIMs above, slows the
* CMFB loops to a 20 MHz crossover.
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

* estimated wire loads
cw1p    n1p   vss   50f
cw1n    n1n   vss   50f
cw2p    n2p   vss   50f
cw2n    n2n   vss   50f
cw3p    outp  vss   50f
cw3n    outn  vss   50f
cw2lp   n2lp  vss   20f
cw2ln   n2ln  vss   20f

* ============================================================================
* Bias and tuning
* ============================================================================
xbias   iref  vcm   vcb   bn    bp    bl    bc    ivc   vdd   vss  bias
xvcbuf  vc    vcb   vcb   ivc   vdd   vss   vcbuf
xvcbufi vc    vcbi  vcbi  inp   inn   vcm   bp    vdd   vss   vcbufi

.ends yamgmc
