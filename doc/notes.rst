.. ----------------------------------------------------------------------------
.. notes.rst  design failures met on the way, with cause and fix
.. ----------------------------------------------------------------------------

=====================
yamgmc design notes
=====================

Each note records a design failure that simulation showed, its cause and the fix taken.
The runs named are ``signoff sim signoff/yamgmc.toml BENCH --corner CORNER`` unless a note
says otherwise.

1. Transconductor and common mode
=================================

1.1 gm peak inside the tuning range
-----------------------------------
The first tcell (N2 100/0.5, P2 200/0.35) had its gm peak at vcb = 0.53 to 0.60 V, so gm at
0.4 V was 128 µS at ff_cold and the tcell_gm search could not bracket 130 µS. Wider diodes
(N2 400/0.5, P2 600/0.35) lower |VTeq| and move the peak to 0.30 to 0.39 V at every corner.

1.2 Phase lead from a large P1
------------------------------
A P1 of 240/2 also moved the peak but gave a lead of 1.8 to 2.5° at 5 MHz, because its gate
capacitance sits on z. P1 of 120/1 with the wide diodes gives 0.5 to 1.2° (tcell_gm bench).

1.3 Clamp limit cycle
---------------------
A comparator node driving the clamp gates directly oscillated by ±0.2 V around its threshold
with 5 pF per output. A diode at the clamp gate node that takes only the excess over the
reference makes each clamp a transconductance with a dead zone, and cmnode shows no ripple.

1.4 Clamp mirror ratio lost
---------------------------
A 0.6 µm wide PMOS diode scaled to a 60 µm pull-up gave a ratio of 29, not 100, so the low
clamp stopped at 25 µA. Equal finger widths on both sides restore the ratio.

1.5 Replica N1 in triode
------------------------
A plain diode at the replica N1 drain sits one load VSG below vdd, about 0.36 V at ss_cold,
which puts N1 in triode. A source follower from the replica drain to bl lifts the drain one
VGS above bl.

1.6 Weak CMFB, common mode latched
----------------------------------
The first trim amplifier used only the tap side of its pair, with diode loads, and gave about
45 µS of CM transconductance per output. Every unit inverts common mode with its full gm of
130 µS, so the two gyrators form positive CM loops with a DC loop gain of
gm²/(G1·G2) + gm²/(G2·G3) of about 1.45, where Gk is the CM conductance at node k. The
operating point at tt had the node common modes at 0.903, 0.764 and 0.926 V with the trim
lines saturated, the DC gain was -1.23 dB, and cmloop found no crossover at node 2. The
startup bench showed node 2 swinging from 0.25 to 1.7 V with a period near 10 µs.

1.7 Fast CMFB and the common-mode capacitance
---------------------------------------------
The fix for note 1.6 is a trim amplifier whose tap-side current passes a dead zone of
0.225 I1 and returns four times the rest to the trim line against a 0.6 I1 sink. The trim
then spans its ±30% of I1 within about 20 mV of the tap, with about 400 µS of CM
transconductance per output, and the common-mode clamps take over beyond 0.1 V. The trim
loads were shortened to 3/1 µm to put the trim-line pole near 100 MHz. So fast a loop needs
capacitance on the common mode, so 4, 3 and 1 pF per side are drawn from nodes 1, 2 and 3 to
vss and taken out of the p-n MIMs. At tt the node common modes sit within 8 mV of vcm, a
50 mV input common-mode step settles in about 0.2 µs, and the DC gain is -0.38 dB.

1.8 Bias load loop oscillation
------------------------------
The replica loop that sets bl (replica N1 drain, follower, load mirror) oscillated near
5 MHz with 30 mV peak to peak on bl, which no operating point or AC run shows. Its dominant
pole at the replica drain was raised from 0.2 pF to 40 pF.

1.9 Passband ripple of 0.92 dB
------------------------------
With the unit's lead of about 0.8° at 5 MHz and a node gain near 60, the ac bench gave
0.92 dB of ripple against 0.5 dB at tt. A resistor in series with each N1 gate forms a lag
with the gate capacitance that cancels the lead. Three lengths of res_high_po_0p35 were run
at tt around the estimate, 3.5, 4.7 and 5.5 µm, with 8.5 µm to see the trend, and gave
0.517, 0.461, 0.513 and 0.787 dB. The cell uses 4.7 µm (5.6 kΩ). Note that the elliptic
prototype itself has 0.5 dB of ripple, so this row has little margin at any corner.

1.10 Start-up search on an unpowered filter
-------------------------------------------
At ss_cold the startup bench's Vc search found no -3 dB edge at vc = 0.5 V. The operating
point failed gmin and source stepping there and fell back to ngspice's transient operating
point, which takes every source at t = 0, where the supply ramp is at 0 V, so the AC step saw
an unpowered filter. The ramp now starts from a parameter that holds the supply during the
search and is set to 0 V, with a reset, before the start-up transient. Every filter deck also
gives the node common modes to ngspice as a .nodeset at vcm, which the first attempt at this
fault added and which stays as a starting guess.

1.11 cmloop operating point fell back to a transient
----------------------------------------------------
With the tuned copy and three opened copies in one deck, the operating point at ss_hot failed
gmin and source stepping and fell back to a transient operating point through the 1 GH
breaks, which ran for more than 15 minutes. The generator now gives every opened node its
common mode as a .nodeset and searches Vc with six bisections (12.5 mV) instead of twelve.

1.12 Common-mode loop margin
----------------------------
With 4, 3 and 1 pF per side drawn to vss, cmloop read 48.5° at tt (node 2), 42.2° at ff_cold
(node 1) and 46.8° at ff_hot (node 2) against 50°. Three attempts were run. More capacitance
to vss on the two slow nodes (5.0 and 3.6 pF per side) gave 53.2° at tt but 48.5° at ff_cold,
and leaves nodes 1 and 2 with p-n MIMs of only 0.36 and 0.14 pF. The limit was the pole at the
amplifier's mirror node (sd), so the mirror was cut from four to three times, with the dead
zone moved to 0.2 I1 to keep the trim span. That gave 62.1° at tt and 59.4° at ff_cold, with
crossovers of 12 to 19 MHz.

1.13 cmloop break too slow for a transient operating point
----------------------------------------------------------
The first cmloop break (1 GH from the tap, 1 F from the injection) gave an RC of about
5·10\ :sup:`5` s with Rcm, so whenever the operating point fell back to ngspice's transient
one, a run took more than 30 minutes and timed out at ss_hot. With 1 H and 1 nF the run was
fast, but at ss_hot the fallback left the 1 nF unsettled and the loops read no gain at all.
A series source of AC 1 V at the amplifier gate holds no DC, but it read 71.3° at tt against
62.1° with the break, because the gate is only about five times the tap impedance and the
single voltage injection then reads high. With 1 H and 1 pF the injection was fine at tt but still read no gain at ss_hot, where the
operating point fell back to a transient one and left the LC of the break ringing. The bench
now breaks each loop on the trim line instead, with a series source between the cmfb's trim
diode (about 16 kΩ) and the trim gates of its tcell (a few tens of fF), where a single voltage
injection is close to exact and no element holds DC.

1.14 Integrated noise over 200 µVrms at the fast corners
--------------------------------------------------------
The noise bench gives 189 µVrms at tt, 201 at ff_cold and 211 at ff_hot against 200. The N1
gate resistors of note 1.9 raised the figure at tt from 161 to 184 µVrms (code 8), and the
move to code 0 added about 5% more (181.8 against 190.5 µVrms with the same cells). Three
attempts were run. Halving the gate resistance and doubling the gate capacitance with a
0.2 pF MIM, which keeps the lag, gave 189 µVrms at tt and 210 at ff_hot, no better, and was
taken out. Running the source IB at gm/ID 7.5 instead of 10 (L = 2) left 190 and 213 µVrms,
so the source devices do not dominate. The longer source was kept for matching and flicker.
By hand, the sink IB at gm/ID 13.4 and 110 µA brings about 18 nV/√Hz per side to the input,
the largest share, and it cannot run at a lower gm/ID within the 26 mV of x margin at ss_hot.
A third attempt tied the N1 and N2 bodies to x (a deep n-well p-well), which raised the x
margin at ss_hot from 26 to 51 mV, but before that margin was spent on the sink it gave
220.8 µVrms at ff_hot and 0.66 dB of ripple at tt, because the lag of note 1.9 no longer
matched, so it was taken out. The row stays open, with the sink's gm/ID and the body tie as
the next step.

1.15 Offset over its budget
---------------------------
The offset bench gives a sigma of 4.23 mV over its 30 samples at tt, with sample 1 at -6.6 mV,
against 3 mV. The unit offset estimate is
about 2.1 mV from N1, P1, N2 and P2, 0.7 and 0.8 mV from the fixed and trim loads, and about
1.6 mV from the short trim loads of note 1.7, against the 1.5 mV budget, so the filter sigma
lies above 3 mV. The row stays open until the composite devices and the loads are resized
for matching.

1.16 CMFB pair in triode
------------------------
The first trim amplifier loaded its NMOS pair with a regular pfet_01v8 diode, which sits near
0.45 V (lower at ss_cold), below the source of a pair whose gate is at vcm, so the pair ran in
triode. The tap-side current now flows through an LVT PMOS diode.

1.17 Node 2 return ratio starts at 180°
---------------------------------------
Node 2 has no termination, so with its CMFB loops open the positive gyrator loops leave it a
negative common-mode conductance, one right-half-plane pole and a return ratio of about -9 at
low frequency. A margin read as 180° plus the phase at crossover printed 360° more than the
true margin there. The loop measurement of the yamgmc package reads the margin as the
distance of the phase from the nearest odd multiple of 180° at every 0 dB crossing and keeps
the least.

1.18 Tuning at the bottom of the Vc range
-----------------------------------------
With P1 at 120/1 and P2 at 600/0.35 the unit reached 130 µS at vcb = 0.46 to 0.59 V, and with
iref 10% low at ss_hot the filter could not tune above 0.4 V. The tuned Vc is
vcm − VGS(N1) − VSG(P1) + V(N2, P2) at the N1 current that gives the gm, so a lower VSG of P1
or a higher diode voltage lifts it without moving x. P1 was widened to 360/1, which also
raises gmP1 and lowers the share of the source noise and offset that reaches N1, and P2
went to 400/0.5, whose higher VSG moves the whole gm(Vc) curve up by about 0.13 V. The
tcell_gm bench now tunes at 0.67 to 0.79 V over the five corners, and the gm peak stays
below 0.4 V at tt, ss_hot and ff_hot. At ff_cold the peak sits near 0.5 V, 85 µS above the
tuned gm, so gm(Vc) is monotonic there only from 0.5 V up. The bias replica takes the same
P1 and P2 at half width, since its N1 current sets the loads.

1.19 Unit phase after the tuning move
-------------------------------------
The wider P1 and the lower I1 changed the unit's own phase at 5 MHz, so the gate-lag
resistors of note 1.9 were run again at 3.5, 4.0 and 4.7 µm. At 4.7 µm ss_hot read −1.24°,
and 4.0 µm (4.8 kΩ) keeps every corner between −0.88° and +0.02° (tcell_gm). With the 0.5 dB
prototype of today's ladder this lag is too small: the ac bench reads 0.66 dB of ripple at
tt and 0.79 dB at ff_cold, against 0.5 dB. Same-side and cross-coupled MIMs from the input
to x were also tried in place of the resistors, but 0.07 to 0.13 pF moved the phase by only
0.2°, or the wrong way. The ripple row waits for the 0.25 dB ladder, which must be sized for
a unit phase of about −0.5° at tt.

1.20 Noise after the tuning move
--------------------------------
With the cells of notes 1.18 and 1.19 the noise bench gives 179.6 µVrms at tt and 200.7 at
ff_hot, against 200 and the 185 aimed for at ff_hot. design/unit_sensitivity.py splits the
unit's own input noise over 10 kHz to 5 MHz at tt (111 µVrms) by device: each sink IB brings
67 µVrms (56 thermal, 41 flicker), N1 24, the source IB and the fixed loads 20 each, the trim
loads 14 and P1 10. Three attempts were run on the unit. A sink of 176/4 µm, four times the
area, broke its mirror ratio to the L = 2 reference in bias (125 µA against 102 µA in the
source), so the sink area cannot grow without the reference. MIM lag in place of the gate
resistors gave too little lag (note 1.19). The shorter gate resistors of note 1.19 took the
filter from 189 to 179.6 µVrms at tt and from 211 to 200.7 at ff_hot, the best figure. The
sink sets the row: its weight at N1 is 1 − gm/gmN1, about 0.5, and its gm/ID of 13.4 is held
by the x margin, so a larger reference and sink pair in bias, or the body tie of note 1.14,
is the next step.

1.21 Offset ranked by device
----------------------------
The offset bench gives a sigma of 3.82 mV over its 30 samples at tt with the cells of note
1.18, against 3 mV (4.23 mV before). design/unit_sensitivity.py ranks the unit at tt by
the input-referred offset of a one-sigma threshold shift per device, from the Avt of each
flavour. Per side these are 1.34 mV for the sink IB, 0.99 for the trim load, 0.82 for the
source IB, 0.71 for N1, 0.68 for P2, 0.53 for P1 and 0.41 for the fixed load, which gives about
3.2 mV for the unit. The sink and source reach N1 with weights of 1 − gm/gmN1 and gm/gmP1, and
both are mirrors of fixed L = 2 references in bias, so their area follows the reference.
Three attempts were made. P1 at 360/1 took the P1 share from 0.92 to 0.53 mV and the filter
from 4.23 to 3.82 mV, the best figure. Trim loads of 4.5/1.5 µm (and the matching CMFB diode)
cut the trim share to about 0.66 mV by the same estimate, but put the trim-line pole near
45 MHz, and the filter run was stopped before it finished, so it was taken out. The sink at
176/4 µm halved its share but broke the mirror ratio (note 1.20). The row stays open until
the sink and source references in bias grow with their mirrors.

1.22 Bias load loop held by a 40 pF MIM
---------------------------------------
The 40 pF MIM of note 1.8 (141 µm square) took more area than every node capacitor together.
The loop's second pole was the follower driving bl, which carries the load gates of all eight
units, so the dominant pole at the replica drain had to sit near 2 kHz. The follower now
drives the replica load gate alone (blf), and the unit gates hang on bl behind 20 kΩ
(res_high_po_0p35), outside the loop. The second pole moves up to the follower with a few
hundred fF, and 1 pF at the replica drain gives a worst margin of 62.9° (vcb = 1.0 V, tt) in
the new biasloop bench, 66.4° to 81.0° at the other corners. biasring shows bl within
0.03 mV peak to peak from 4 µs after a 1 µs supply ramp at every corner.

1.23 Failures of the merged filter in the clean-clone run
---------------------------------------------------------
The first clean-clone run with the re-centred unit, the 0.25 dB ladder, the new bias block
and the drawn core (README section 2) left these open, each listed in signoff/pending. At
ff_cold the unit block benches found 123 µS at vcb = 0.4 V, below the 130 µS they search for,
although the unit alone gave 208 µS there before the bias block took its new load line. The
bias loop bench found no crossover at tt and two more corners after the same merge, and bl
rang 1.6 mV after the ramp at ss_cold. Two offset samples, the ac runs at ss_hot with iref
10% low, twotone at ff_cold and cmloop at ff_hot stopped on the node common-mode check of the
Vc search, which is the second DC solution of note 2.5 seen at single points of the search.
The startup bench did not settle at ff_cold and one more corner. Noise now meets its row at
every corner (198.3 µVrms at ff_hot, 179.6 at tt).

1.24 Offset after the longer IB devices
---------------------------------------
The sink and source IB of note 1.21 mirror references of L = 2, and a longer sink alone broke
that ratio (note 1.20). The reference diode and every mirror of bn and bp now run at L = 4
with twice the width: the unit sinks and sources, the replica, the cascode and follower
sinks, the clamp tails and the feeds of both Vc buffers. The ratios hold, and the sink and
source shares of the estimate halve. The trim loads and the CMFB trim diode went from 3/1 to
3/1.5 µm. At a fixed L the mismatch current of a load hardly moves with its width, so L is
the lever, and 1.5 µm is where the trim line still keeps its pole: the cmloop bench reads
55.2° at tt (node 2) with 3/1.5 µm and 50.4° with 3/2 µm, and the trim node sits at 0.40 V
at ss_cold. P2 at 600 and 800 µm gave no gain. The table gives the offset sigma of one unit
alone over 30 fixed-seed samples at tt (plain ngspice decks of the bias and gm_core
schematics, outputs shorted, vcb at 0.737 V). The filter run of note 1.21 read 1.29 times the
unit figure of its cells.

=======================================  ==================
cells                                    unit sigma (mV)
=======================================  ==================
note 1.21                                2.97
sinks, sources and mirrors at L = 4      2.47
trim loads 3/1.5 µm (kept)               2.18
trim loads 3/2 µm                        2.09
=======================================  ==================

The offset bench (``signoff sim signoff/yamgmc.toml offset --corner tt --samples 30``, extracted
core) gives a sigma of 2.88 mV over its 30 samples, every sample with a figure, against
3.82 mV with 2 samples lost before. The worst sample reads 7.2 mV. That meets 3 mV, short of
the 2.5 mV aimed for, and the trim loads (0.74 mV per side in the estimate), N1 (0.71 mV) and
P2 (0.70 mV) now lead.

1.25 Unit phase after the longer sink
-------------------------------------
The L = 4 sink works with only about 0.1 V across it above its vdsat, where its gate-drain
capacitance is still large, so x carries 0.33 pF of sink drain against 0.07 pF for the
88/2 µm sink (operating point at tt). With the 4.0 µm gate resistors the unit phase at 5 MHz
moved from -0.55° to +0.31° at tt and from -0.08° to +0.92° at ss_cold (tcell_gm). The gate
resistors went to 6.0 µm (7.2 kΩ), which brings the phase back to -0.67° to +0.16° over the five
corners (table of note 1.26). The longer resistors add
noise, but the sink flicker falls with the sink area by more: the unit's own input noise
from 10 kHz to 5 MHz at ff_hot is 111.3 µVrms against 116.8 µVrms before
(design/unit_sensitivity.py).

1.26 Unit block benches searched from 0.4 V
-------------------------------------------
At ff_cold gm(vcb) peaks near 0.5 V, and tcell_gm and headroom tried vcb = 0.4 V first, found
123 µS there and stopped. Both benches now start at the nominal 0.735 V, step outward by
50 mV until gm brackets 130 µS and then bisect twelve times. They fail at 0.4 or 1.2 V
without a bracket, and when gm turns over before the bracket. The table gives the figures of the
final cells (``signoff sim signoff/yamgmc.toml tcell_gm headroom --corner CORNER``).

=========  ========  ============  ============  ========  ===========
corner     vcb (V)   x margin (V)  z margin (V)  gm ratio  phase (deg)
=========  ========  ============  ============  ========  ===========
tt         0.734     0.064         0.383         1.034     -0.40
ss_cold    0.785     0.060         0.099         1.046     +0.16
ss_hot     0.687     0.027         0.332         1.054     -0.67
ff_cold    0.771     0.098         0.457         1.026     -0.22
ff_hot     0.671     0.061         0.692         1.036     -0.55
=========  ========  ============  ============  ========  ===========

1.27 Common-mode relaxation with the clamps engaged
---------------------------------------------------
In the startup bench at ff_cold the +0.3 V input common-mode shift set the node common modes
into an oscillation near 2.2 MHz, node 2 from 0.37 to 1.40 V, which went on after the shift
ended, so neither startup nor cm_hold gave a figure. Node 2 has no termination. Once the
CMFBs of G12 and G32 run out of trim range, nothing holds its common mode until the clamps
engage 0.1 V out, and the loop through node 3 (G23 and G32) adds a negative conductance. The
high clamp then had to act through a 50 to 1 mirror fed by at most 1 µA, and at the onset
its qa diode is a high impedance against the gates of two 25/0.5 µm devices, so it responded
late, node 2 overshot, node 3 was driven into its low clamp and the nodes relaxed from one
clamp to the other. The low clamp, 30 to 1 into two 60 µm devices, did the same for the
-0.3 V shift. The schematic core held both shifts, the extracted core did not, and dropping
only the extracted capacitance of the clamp nets removed the oscillation. One unit in cmnode
held even with 1 pF per side, so the fault needs the ladder's loops.

Both clamps now run 2.5 times the tail current with the pair, mirror and reference scaled
with it. The high clamp mirrors 2.5 µA of excess 20 to 1 into the same 25/0.5 µm devices
(50 µA), and the low clamp mirrors 5 µA of excess 6 to 1 into 30/0.5 µm devices (30 µA).
This costs about 33 µA of static current per unit. Transients of the filter with the
extracted core at ff_cold, Vc at 0.787 V and the input common mode held 0.3 V high or low for
8 µs (plain ngspice decks, clamp devices of the extraction resized) read a peak-to-peak over
the last 2 µs of the shift of 559 and 1001 mV on node 2 before and 0.0 mV after, and a 2 times
scaling still left 298 and 393 mV. The startup bench at tt with the drawn core of these
cells gives a settling of 5.59 µs and 0.0065 mV peak to peak over the held shifts
(435 mV before), and the power bench 5.25 mW at tt, against 4.69 mW before and 5.5 mW in
the specification. At ff_cold and ss_hot the bench now stops in its Vc search (note 1.28). The noise bench
gives 167.3 µVrms at tt, against 179.6 µVrms before.

1.28 Operating point at ff_cold on the second DC solution
---------------------------------------------------------
With the cells of notes 1.24 to 1.27 the Vc searches of the startup and cmloop benches at
ff_cold stopped on the node common-mode check at vc = 0.78 and 0.797 V, with a node 94 to
97 mV off vcm. At those points true gmin stepping failed and source stepping landed on the
second DC solution of note 2.5, while a plain ngspice operating point of the same filter at
the same Vc and nodesets converged by true gmin stepping with every node within 8 mV of vcm.
The noise bench at ff_hot stopped the same way at vc = 0.68 V (node 92 mV off vcm), where it gave
198.3 µVrms before, and so did the ac run at tt with iref 10% low. A plain ngspice operating
point at ff_hot, 0.68 V, again settles within 9 mV of vcm, with the clamps of note 1.27 and
with the former clamp sizes alike. The fault is the one of note 1.23, met at more points of
the searches now, and stays open. The ac bench at tt gives an edge of 4.995 MHz at
vc = 0.732 V, 39.9 dB of stopband and 0.386 dB of ripple.

2. Vc buffer
============

2.1 The vcb load was half the budget
------------------------------------
Sixteen P1 devices of 360/2 µm loaded vcb with only 32 pF, not the 60 pF of the budget,
because a wide P1 at 20 µA sits in weak inversion, where Cgg is well below Cox·W·L. The
vcloop bench now prints the load it drives (load_pf, from the AC current into the load at
100 kHz), and its load is sized by that figure rather than by area.

2.2 Settling was lost under mismatch
------------------------------------
The vcfollow settling measure found no settling in 4 of 10 mismatch samples, because a
buffer offset above 1 mV keeps the difference between vcb and vc above the 1 mV tolerance.
Settling is now measured against the final vcb of each step.

2.3 The native pair lies outside the gm/ID tables
-------------------------------------------------
The nfet_03v3_nvt input pair runs at VGS of about −0.05 to 0.15 V, and the gm/ID sweep
starts at VGS = 0. design/size_vcbuf.py sizes the pair density from the table peak and
takes its gm/ID of 22 from the operating point at tt.

2.4 Passband gain followed the input common mode
------------------------------------------------
The input units see the source common mode on their N1 gates, and their gm is
Keq(Vcm - Vc - VTeq), so an input common mode 50 mV high gave +3.2 dB of DC gain and 1.47 dB
of ripple at ff_cold. A second buffer (vcbufi) drives the P1 gates of the two input units
from vc shifted by the input common mode. It is the vcbuf circuit with two half pairs added
to its folded nodes, one seeing inp and one inn, each against vcm, so the differential
signal cancels at the folded nodes. Its loop with the two P1 gates has 94.5° to 99.6° of
margin (vcbiloop) and it follows within 6.7 mV from 0.35 to 1.25 V at every corner. The ac bench
with the source common mode moved by ±50 mV (local copies of the deck, Vc searched from
0.41 or 0.45 V to 1.0 V) gave the DC gain and ripple in the table below at code 7.

=========  ==================  ==================  ==================
corner     -50 mV              vcm                 +50 mV
=========  ==================  ==================  ==================
tt         -0.30 dB, 0.234 dB  -0.34 dB, 0.229 dB  -0.29 dB, 0.231 dB
ss_cold    -0.20 dB, 0.240 dB  -0.26 dB, 0.246 dB  -0.18 dB, 0.250 dB
ss_hot     -0.11 dB, 0.281 dB  -0.50 dB, 0.290 dB  -0.64 dB, 0.293 dB
ff_cold    -0.41 dB, 0.255 dB  -0.28 dB, 0.254 dB  -0.12 dB, 0.248 dB
ff_hot     -0.38 dB, 0.242 dB  -0.40 dB, 0.237 dB  (false operating point)
=========  ==================  ==================  ==================

The 1 MHz tone gain was -0.31 dB at ff_cold and -0.58 dB at ss_hot with the source 50 mV
low, and -0.31 dB at ff_cold, -0.57 dB at ss_hot and -0.47 dB at ff_hot with it 50 mV high,
against -0.31, -0.58 and -0.47 dB at vcm. The tone's transient settles out of the false
operating point described below. Note that the shifted source exposes a second
DC solution of the ladder's common mode in three runs. At ff_hot, +50 mV, the tuned
operating point had node 2 at 0.973 V and the output at 0.812 V (DC gain +0.99 dB, ripple
0.59 dB), while a transient at the same Vc settles with nodes 1, 2 and 3 at 0.860, 0.868 and
0.865 V. At ff_cold the first Vc try at 0.4 V (-50 mV, code 1) and at 0.41 V (+50 mV,
code 7) found no usable edge for the same reason. The operating point of every AC bench must come from a
settled state before these rows can hold.

2.5 Input common-mode buffer stopped every operating point
----------------------------------------------------------
With vcbufi driving the P1 gates of the two input units, no operating point of the filter
converged by gmin or source stepping, at any Vc tried, and every one came from ngspice's
transient fallback, which left the node common modes 90 to 290 mV off vcm at ff_cold and
ff_hot and took minutes a point. The same deck with those gates on vcb converged by true gmin
stepping in 21 s, and nodesets on vcbi did not help. vcbufi is therefore built and holds its
block rows (vcbiloop) but is not connected in the top, and the input common-mode rows stay
open.

3. Capacitor bank and ladder
============================

3.1 Node capacitors twice too large
-----------------------------------
The first ladder script sized each node MIM for the whole per-side capacitance. A MIM drawn
from p to n counts twice per side, so every MIM came out twice too large and the edge fell
near 2.5 MHz. The script now halves what the cells leave of the per-side value.

3.2 Binary steps lost at the capacitor corners
----------------------------------------------
With one rectangle per bit, the kit's edge correction dw moves with the corner and the steps
spread from 1.90 to 2.09%. Each bit is now made of 2\ :sup:`k` unit squares, which keeps the
steps within 1.95 to 2.06% at every corner (capbank bench).

3.3 Switch corner below 200 MHz at ss_cold
------------------------------------------
The first transmission gates gave a branch corner of 169 MHz at ss_cold, below the
1/(2π·200 MHz) bound on Ron·C. Every gate was widened twice, to 398 MHz at ss_cold.

3.4 Unit phase lead and passband ripple
---------------------------------------
A phase lead in the units makes the simulated inductor lossy, with a series loss that grows
as f². In design/ladder.py no choice of C1, C3, CL, C2 and gm brings the ripple back: 0.86 dB
at best for a 1.5° lead and 2.2 dB for 6°, against 0.5 dB. A small RC lag on node 2, feeding
the inputs of G21 and G23, recovers it in the script (0.52 dB with 7 kΩ and 0.25 pF per side
for the 1.5° lead).

3.5 Unit pin capacitance above the estimate
-------------------------------------------
The ladder script first assumed 0.20 pF per side on each unit output and 0.05 pF on each
input. design/unit_caps.py measures 0.284 and 0.204 pF at tt, so the nodes held about 10% more
capacitance than the ladder, and the tuned Vc fell to 0.43 V, near the end of its range. The
measured values now size the MIMs.

3.6 Bank span after the common-mode capacitors
----------------------------------------------
The bank switches a p-n MIM, which after note 1.7 is a smaller part of each node. Its 0.85 to
1.15 span of the node's p-n MIM moves the whole node capacitance by about ±3.5% (node 1),
±2.7% (node 2) and ±10% (node 3), so the code now centres Vc over a narrower range and moves
the three nodes unequally.

3.7 Ripple at the limit by construction
---------------------------------------
The ellip(3, 0.5 dB, 43 dB) prototype had exactly the 0.5 dB of the ripple row, so any unit
loss read over it (0.544 dB at ff_cold). design/ladder.py now synthesises 0.25 dB of ripple
with the stopband attenuation solved so that the zero sits at 3.000 times the -3 dB edge
(ellip(3, 0.25 dB, 41.70 dB), 15.00 MHz). The ideal ladder gives 41.70 dB from 15 to
100 MHz, and C1 = C3 = 1.2522, L2 = 1.0800 and C2 = 0.0675 for a ripple edge of 1 rad/s. Its
-3 dB edge lies 1.2349 times above the ripple edge, against 1.1551 before, so the ripple row
must be read up to the edge divided by 1.2349. Read up to the edge divided by 1.1551, the
same ladder gives 0.64 dB at tt, which is the start of the transition band, not ripple.
At code 7 the ac bench gives 0.229 to 0.290 dB of ripple over the five corners. The lower Q
also lowers the noise, to 207.5 µVrms at ff_hot and 197.3 at ff_cold (211.4 and 200.6
before), which still misses 200 µVrms at ff_hot.

3.8 Banks reshaped the ladder
-----------------------------
Note 3.6 left each bank switching a different share of its node, so a code step reshaped the
ladder, moved Vc by about 10 mV over all sixteen codes, and drew a 0.68 µm LSB on node 2,
below the kit's 1.0 µm. Each bank now steps 2% of its node's whole per-side capacitance (unit
pins, wire, common-mode MIMs and the load included), from 0.85 to 1.15 of nominal. A bit is
a pair of p-n half branches behind transmission gates and a pair of MIMs to vss behind NMOS
switches, split in the ratio of the node's common-mode capacitance to what the cells leave,
so the common-mode loops scale with the node. Every square is at least 1.0 µm. The capbank
bench gives steps of 2.000%, 1.999% and 2.000% of the three node totals at tt, and the code
sweep at a fixed Vc (0.5556 V, tt) gives an edge from 5.114 MHz at code 0 to 3.826 MHz at
code 15, monotonic, with the edge times 0.85 + 0.02·code constant within 0.64%.

3.9 Node 1 could not hold its common-mode capacitance
-----------------------------------------------------
The lower-Q ladder needs 6.40 pF per side on node 1, against 7.33 before, and the unit pins
and wire take 1.61 pF of it. With 5.0 pF to vss, code 0 would have needed a negative p-n MIM,
so node 1 now draws 4.6 pF to vss at the middle code.

3.10 Code search pinned to the end of the bank
----------------------------------------------
With the wider bank, Vc still moves only about 35 mV from code 7 to code 1 at tt (0.522 V to
0.556 V). Every code tried tuned below 0.8 V, so the search for the code nearest 0.8 V went
to the end of the bank, and a search limited to codes 1 to 14 chose code 1. At code 1 the
nodes hold 13% less than the ladder's capacitance, the units tune to a lower gm, and the
noise bench gave 203.8 µVrms at tt against 200. The search now aims at the Vc at which one
unit gives the 130 µS that the ladder is sized for (tcell_gm at tt, 0.5209 V), over codes 1
to 14, and chooses code 7 (0.5218 V). The code then measures how far the drawn nodes are off
the ladder, and Vc is centred by the unit's own gm(Vc).

3.11 Switch corner read negative at the fast corners
----------------------------------------------------
At ff_cold and ff_hot the loss added by switching a bit on is a small difference of two
nearly equal admittances, and its sign flipped, so the corner read -59434 MHz. The capbank
bench now takes the size of the loss change.

4. Benches
==========

4.1 Noise run stored nothing
----------------------------
The noise bench's .save list left ngspice's .noise with no data to store, and the
integrated figures were then sought in a plot name that depends on how many AC runs came
before. The deck widens the save list just before .noise and reads the totals from the plot
that .noise leaves current.

4.2 Offset run read no vector
-----------------------------
The offset bench averaged v(outp,outn), which a meas cannot read, and set const.dc_gain before
that vector existed, so all 30 samples of the first sign-off run gave no value. The
difference is now a vector of its own and the const vector is made before the AC run.

4.3 Shared Vc search read no start
----------------------------------
The first version of the shared search (benches/vcsearch.inc) set const.vc_try from the
nominal source before that vector existed in the const plot, so every step read an empty
vector and the ac bench gave no figure. The search now makes each of its const vectors before
its first analysis.

4.4 Shifted input common mode left the tone unshifted
-----------------------------------------------------
The tone bench first shifted its input common mode with ``alter`` on the dc value of the
input sources, which carry a sine. The transient takes the sine's own offset, so the shifted
runs read exactly the gain of the centred one (-0.466 dB three times at tt). The shift is now
a dc source of its own (vincm in testbench.inc) under both inputs.

4.5 Common-mode loop bench of four filters
------------------------------------------
With the search of note 4.3, the cmloop deck of one tuned filter and three opened copies
spent about 20 s on each operating point, because true gmin stepping solved all four copies
each time, and it ran for over five minutes at tt before it was stopped. Powering the opened
copies from their own supply, held at 0 V during the search, did not shorten an operating
point. The deck now holds one filter whose every unit carries a series injection source
with no DC, searches Vc on it, and measures node 1, 2 and 3 in turn with the sources of
that node's units at AC 1 (68 s at tt, worst margin 65.1° at node 2).

4.6 Common-mode loop crossing near 300 MHz
------------------------------------------
Once the drawn core replaced the schematic's estimated wire loads, the opened schematic copy
in the cmloop deck had no capacitance on its trim line, and every node read a crossing near
295 MHz with a margin of -131° at tt. The generator now puts the extracted capacitance of
the trim, cm, clamp and output nets of the drawn core on its opened copy, which gives 58.8°
at tt (node 2, 8.3 MHz).

5. Layout
=========

The runs named here are ``signoff run signoff/gm_core.toml`` unless a note says otherwise.

5.1 Latch-up distance in wide rows
----------------------------------
The first cut had taps only in the guard ring around each band, and Magic's full rules
reported 77 N-diffusion edges further than 15 µm from a P-tap (LU.2) and 69 P-diffusion edges
further than 15 µm from an N-tap (LU.3), all in the middle of the 40 to 80 µm rows. A tap
strap of the ring's own type now runs under every row after the first, joined to the ring
at both ends, which leaves every diffusion within 12 µm of a tap.
