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
the searches now. With the operating-point guesses of note 4.7 every one of these operating
points converges by Newton alone with the node common modes at vcm, and the clean-clone run
gives figures for startup, noise and cmloop at every corner. The ac bench at tt gives an edge of 4.995 MHz at
vc = 0.732 V, 39.9 dB of stopband and 0.386 dB of ripple.

1.29 Held input common-mode shift with vcbufi connected
-------------------------------------------------------
With vcbufi driving the input units' P1 gates (note 2.6), the clamps of note 1.27 hold the
-0.3 V shift at every corner, but the +0.3 V shift sets nodes 2 and 3 relaxing again: at
ff_hot node 2 swings from 0.87 to 1.22 V and node 3 from 0.57 to 0.88 V over the last 2 µs
of the shift, and cm_hold reads 357 to 411 mV at tt, ss_hot, ff_cold and ff_hot (0.007 mV
at ss_cold), from ``signoff sim signoff/yamgmc.toml startup --corner CORNER``. vcbufi lifts
vcbi with the input common mode, so the input units' z nodes rise by 0.3 V towards vdd, their
source IB leaves saturation and the units push a common-mode current into node 1 that the
runs of note 1.27, made with the input units on vcb, did not see. The row stays open. A limit
on vcbi above the datasheet's input common-mode range (vcm ± 50 mV) is the next step.

1.30 Common-mode margin of node 2 after the longer trim loads
-------------------------------------------------------------
The trim loads of note 1.24 lowered the node 2 common-mode margin to 47.6° at ff_hot in the
clean-clone run, against 50°. Three changes were run with the cmloop bench at ff_hot. Sense
capacitors of 14 µm (0.39 pF) across each Rcm in place of 10 µm gave 51.9°, and 18 µm gave
51.7°. Moving 0.6 pF of node 2's p-n MIM into its common-mode MIM alone gave 49.2°. The
14 µm capacitors are kept. They add about 0.19 pF to each unit output, so design/ladder.py
was rerun with the new unit pins and node 1 now carries 3.8 pF of common-mode capacitance
in place of 4.6 pF, the most that its cells leave room for, which gives 51.8° at ff_hot,
54.1° at ff_cold, 56.6° at tt and 57.7° at ss_hot. The drawn core grew to 48708 µm² and
signoff/gm_core.toml passes.

1.31 Offset ranked over the whole filter
----------------------------------------
Before the sizes below, the design review (finding R25) read a sigma of 3.10 mV over 200
samples of the offset bench, while CI's 30 read 2.94 mV. design/offset_shares.py ranks every transistor of the filter.
It reruns the offset bench's deck without mismatch, with a zero-volt source in series with
every gate and each of the eight units on its own copy of the extracted core, and takes the
differential output of an ac point at 1 kHz per source. Times Avt/sqrt(WL) and over the DC
gain, that is the device's share of the input-referred sigma. The eight units give nearly
equal shares, so each unit's own offset reaches the input with a weight near 0.5, and the
filter's threshold estimate is 1.41 times the unit's. With the cells of the first cut of
this work (sinks at L = 8, N1 24/3.6 µm), the estimate read 2.88 mV, led by the trim
loads (0.34 mV for each device of each unit), N1 (0.30 mV) and P2 (0.27 mV). Over the same
cells, design/unit_sensitivity.py gave 2.04 mV for the unit. Runs with different netlists
draw different mismatch from the same seeds, so two 30-sample figures of two cells (2.96
and 3.50 mV) said nothing about which was better. Sizes were therefore chosen on the
estimate and on the unit's own 30 samples, and the filter was checked on its samples after.

The table gives the unit's threshold estimate and its 30-sample sigma at tt
(``build/venv/bin/python design/unit_sensitivity.py tt --samples 30 --cells DIR``).

==============================================================  ============  ===========
cells                                                           estimate (mV) samples (mV)
==============================================================  ============  ===========
first cut (sinks L = 8, N1 24/3.6, P2 560/0.7)                  2.04          1.88
N1 34/5.1, load unit 6/6, P1 480/1.33                           1.82          1.66
and trim loads 4/2                                              1.71          1.51
trim loads 3/1.5, P2 800/1, N2 560/0.7                          1.70          1.70
and P1 640/1.33 (kept)                                          1.67          1.66
==============================================================  ============  ===========

The trim loads at 4/2 µm cost the common-mode loop of node 2 its margin (note 1.32), so
they went back to 3/1.5 µm, and P2 and N2 took twice their area at the same W/L instead.
With the 4/2 trim loads the filter's estimate read 2.42 mV, and 111 samples of the offset
bench gave 2.34 mV before that run was stopped for the change. With the kept cells the
offset bench gives 2.48 mV over its 30 samples
(``signoff sim signoff/yamgmc.toml offset --corner tt --samples 30``) and 2.357 mV over
200 (``make mismatch``, largest sample 7.04 mV). Its estimate reads 2.38 mV, led by the
trim loads (0.99 mV for the eight copies of each side), N1 (0.59 mV), the sources
(0.58 mV), P2 (0.53 mV) and P1 (0.51 mV). The larger N1 needed
the gate resistors cut from 7.3 to 2.6 µm to hold the unit phase at 5 MHz between -0.34 and
+0.37° over the five corners (tcell_gm), and the unit's input pin grew from 0.32 to
0.68 pF per side.

1.32 Trim loads against the node 2 common-mode margin
-----------------------------------------------------
With trim loads of 4/2 µm (and the CMFB diode to match) the cmloop bench read 46.9° at
ff_hot on node 2, against 50°, with node 2 carrying the most common-mode MIM that its cells
leave room for. The trim pole falls with the gate area at the same W/L, and node 2 has no
terminating unit to damp its common mode. At ff_hot 3.5/1.75 µm gave 49.2° and 3/1.5 µm
gave 51.7° (``signoff sim signoff/yamgmc.toml cmloop --corner ff_hot``, after
``make decks``), so 3/1.5 µm stays. The 55° aimed for is not reached at ff_hot: with the
kept cells the five corners read 50.7 to 60.7°.

1.33 Power of the low clamp
---------------------------
At tt the filter drew 5.42 mW. The low clamp carried 37.5 µA in each unit while off (its
25 µA tail and the 12.5 µA copy of the tap side), against 18.75 µA in the high clamp. With
the tail, pair, diodes and 0.8 reference halved and the excess diode halved with it, the
12 to 1 mirror at qd let the node common modes ring at 172 mV peak to peak at ff_hot under
the -0.3 V input shift of the startup bench (cm_hold, 20 mV). A 6 to 1 mirror, with a
15 µA clamp, rang at 98 mV at ff_cold. An 8 to 1 mirror (20 µA) holds every corner, with
5.6 mV at ff_hot, where the full clamp gives 5.4 mV. Together with the sink and source at
100 µA in place of 110 µA, the filter draws 4.91 mW at tt and 5.33 mW at ff_hot
(``signoff sim signoff/yamgmc.toml power --corner tt,ff_hot``). The full clamp would draw
5.19 mW at tt and 5.64 mW at ff_hot.

1.34 Tuned Vc near the low end at ss_hot
----------------------------------------
With P2 and N2 enlarged and P1 at 480/1.33 µm, the Vc search of the ac bench at ss_hot with
iref 10% low stopped at vc = 0.608 V, where node 1 sat 53.6 mV off vcm, beyond the 40 mV
that the search accepts. The same points in a plain run from the nodesets held every node
within 13 mV, and node 2 left vcm by 30 mV only at 0.58 V, where the trim line of x12 fell
to 0.18 V. A wider P1 lifts the tuned Vc: 640/1.33 µm put the unit's 130 µS at 0.773 V at tt
(from 0.753 V) and the filter's tuned Vc at ss_hot at 0.689 V, and the same case then tuned
at 0.640 V with every figure. Its ripple, 0.516 dB, then missed the ripple_iref row (note
3.21), and P1 went to 800/1.33 µm in 50 fingers, which tunes the unit at 0.788 V at tt and
the same case at 0.651 V. The gate resistors went to 3.0 µm to bring the unit phase at
5 MHz back to -0.53 to +0.20° over the five corners (tcell_gm).

1.35 Failures of the offset-sized unit in the clean-clone run
-------------------------------------------------------------
The clean-clone CI run with P1 at 800/1.33 µm ended ``SIGNOFF OPEN`` with four rows missed,
each listed in signoff/pending. The offset read 2.37 mV over the 30 samples. bias_ring read
33 to 228 mV, because bl still slews 5 to 8 µs after the ramp: the 6/6 load units of note
1.31 hang 2.25 times the gate capacitance on bl behind its 20 kΩ, and the 4/4 units or a
faster bl line are the next step. cm_hold read 102 mV at ff_cold, where the low clamp of
note 1.33 at half current rings again with the wider P1, and the full clamp is the known
fix at 0.28 mW more. ripple_iref read 0.549 dB at ss_hot with iref 10% high (note 3.21).
model_edge read 2.07% at ss_cold, since gm_unit still carries the fit of the earlier unit,
which also leaves the planted fault aimed at model_edge nothing to catch.

1.36 Node 2 common-mode loop read by double injection
-----------------------------------------------------
The cmloop bench opened each CMFB loop at the trim line with a series voltage source alone.
The trim diode's impedance is not far below that of the trim gates at the crossover, so the
voltage return ratio read high: with a shunt current injection added at the same break and
the two runs combined as (Tv·Ti - 1)/(Tv + Ti + 2), node 2 read 47.9° at ff_hot and 47.2° at
ff, 1.71 V, 85 °C against 50° (50.0° and 49.1° with the voltage alone), and node 1 read
10° lower than before. At 1.71 V and -20 °C the Vc search stopped on its first operating
point, which gmin and source stepping had put 103 mV off vcm. Such a point is now solved by
the transient alone (note 4.17).

The deck's wire loads were also stale. They covered six nets of the opened unit at about half
of what the present extraction gives them, and none of the amplifier's inner nets. With every
signal net loaded from the extraction, node 2 read 34.9° at ff, 1.71 V, 85 °C and 40.2° at
tt. The amplifier's mirror node sd and the trim line carried about 100 fF of wire each, which
alone cost 9.4° and 6.5°: the drawn core ran every net that crossed bands to a spine left of
the bands and back. The layout now joins trim, sd, sb and tg by met4 jumpers over their own
devices, which takes trim from 105 to 41 fF and sd from 101 to 39 fF, and node 2 reads 44.4°
at ff, 1.71 V, 85 °C.

The attempts below were each run with the cmloop bench at ff, 1.71 V, 85 °C
(``signoff sim signoff/yamgmc.toml cmloop --corner ff_cold --at vdd=1.71 --at temp=85``) on
copies of the cells: the first four with the deck's earlier six wire loads, the next three
with the extracted loads but trim, sd, sb and tg at 25, 20, 20 and 30 fF (marked short), and
the last two on the extraction of the jumpered layout.

================================================================  ======  =======================
change                                                            node 2  other effect
================================================================  ======  =======================
trim diode and loads 2/1 µm in place of 3/1.5 µm                  +4.3°   trim offset x 1.5
mirror ratio 2 in place of 3                                      -1.4°
mirror ratio 4 in place of 3                                      -6.7°
sense capacitors 18 µm                                            +0.1°
node 2 lag 1.0 µm                                                 -0.8°
half-size mirror and pair, short                                  +1.0°
node 3 common-mode MIM 2.5 pF in place of 0.72 pF, short          +1.9°
tail 0.9 I1 with a 0.35 I1 dead zone, half mirror, short          +1.8°   bias_ring 184 to 236 mV
single-stage pair into the trim line, offset source, 2.4 I1 tail  54.2°   0.4 mW more
vcm side into the trim diode, tap side mirrored, 1.5 I1 tail      58.3°   cm_hold, im3_sum
================================================================  ======  =======================

The last row removes the 0.1 I1 mirror node: the vcm side of the pair drains the trim diode,
and the tap side returns 0.6 of its current to the trim line through an LVT mirror at 0.75 I1.
It held every common-mode loop at every corner and crossing, 58.5 to 66.8°, at 4.97 mW, and
bias_ring fell from 228 to 118 mV with the dead-zone source off bl. But its trim line reaches
1.5 I1 when the tap is low, against 0.6 I1 before, and under the -0.3 V input shift node 2 ran
into a relaxation with its low clamp: cm_hold read 222.5 mV at tt (102 mV at ff_cold before).
im3_sum read -39.81 dBc and ripple_incm_high 0.502 dB at ff_cold, and model_edge 2.47%. With a
1.2 I1 tail and a 0.5 mirror it read 53.0° and still 226.7 mV at tt and 165.6 mV at ff_cold. The
amplifier was therefore left as it was, and pm_cm and pm_cm_cross stay in signoff/pending.
A pair in weak inversion gives a trim current swing in proportion to its gain, so the
amplifier that holds 0.6 I1 of range needs its dead zone, and the dead zone needs the slow node.
Note 1.37 keeps the dead zone and makes the slow node faster, which was left out as well.

1.37 Faster slow node of the trim amplifier, left out
-----------------------------------------------------
The operating point at ff, 1.71 V, 85 °C showed where the node 2 loop lost its phase. The
dead-zone source xmoff, 12/6 µm at the edge of saturation (0.28 V across it), hung 71 fF of
its drain on sd, which the LVT diode at 2.3 µA holds at 25 µS: with the wire, sd had its
pole near 30 MHz and cost about 9° at the 5.6 MHz crossover. An ideal current source in
place of xmoff gave +5.1°, and taking the wire of sd, trim or the load cascode sources
nearly to zero gave +3.6°, +2.5° and +0.7°.

The cmloop deck had also lumped every coupling of the extraction to vss. The sense tap's
65 fF to the two outputs, which it follows, then counted as load on the tap instead of as
sense capacitance, and the 21 and 17 fF from the tap to the clamp mirror nodes, which move
against it, counted once instead of with their swing. The deck now keeps each coupling of at
least 1 fF between two signal nets of one subcircuit of the opened unit; on the cells of
note 1.36 this read node 2 at 45.5° at ff, 1.71 V, 85 °C (44.3° before), 46.4° at ff_hot and
52.6° at tt.

Each attempt below was run with the cmloop bench at the corners named
(``signoff sim signoff/yamgmc.toml cmloop --corner ff_cold --at vdd=1.71 --at temp=85``,
and the same with temp=-20), node 2, on copies of the cells; the first five before the deck
kept its couplings, and from the sixth on the drawn core with xmoff resized.

=============================================  ================  ==============================
change                                         85 °C / -20 °C    other effect
=============================================  ================  ==============================
xmoff 3/1.5 µm                                 37.7°             crossover 3.1 MHz
xmoff 4/2 µm                                   44.5°             dead zone 16% larger at tt
xmoff 3.5/2 µm                                 47.1°
xmoff 3/2 µm                                   48.4°             current within 5% of 12/6 µm
xmsd and xmcp at L = 0.35 µm                   no figure         node common modes off vcm
xmoff 3/2 µm, couplings kept, drawn            51.1° / 50.4°
tail, top and diode at L = 1 µm                -0.4° / -0.1°
xmsd 3 µm, xmcp 9 µm                           -0.1° / +0.6°
CMFB rows beside the band gap                  52.4° / 52.4°     sd 19 to 12 fF, tg 33 to 26 fF
trim diode and loads in one finger             +0.3° / 0°        not taken
xmoff 3.7/2 µm                                 51.0° / 51.2°     model_edge 1.24 to 1.68%
xmtop 0.7 I1, xmoff 3.4/2 µm                   52.5° / 54.1°     output CM within 4.5 mV of vcm
xmtop 0.8 I1, xmoff 3/2 µm                     53.2° / 56.0°     trim range 0.8 I1, not taken
=============================================  ================  ==============================

xmoff at 3/2 µm keeps the W/L of the two load units and carries within 5% of their current
at every corner, and in ``signoff run signoff/yamgmc.toml`` with the CMFB rows moved it met
pm_cm, pm_cm_cross and cm_hold. But model_edge read 2.30% at ff_hot (2.05% before). The
model bench fitted the output common mode 24 mV below vcm at ff_hot (18 mV before), and the
model_edge error followed it: 2.17% with xmoff at 3.2/2 µm (20 mV), 2.60% at 4.5/3 µm (29 mV).
The pair had never balanced at vcm, since the dead zone and the trim diode's share did not
add up to half the tail. A larger xmoff centred the output common mode, but its extra
current came out of sd, whose pole then cost 1.3°. The trim top xmtop at 0.7 I1 in place of
0.6 I1 gave sd that current back, and with xmoff at 3.4/2 µm the model bench fitted the
output common mode within 4.5 mV of vcm at every corner, with the trim range 0 to 0.7 I1.

Those cells met every row but ripple_iref, bias_ring and notch in ``signoff run
signoff/yamgmc.toml`` on the working tree, but their clean-clone CI run gave no figure for
the ac bench at ss_hot with iref 10% low. Its Vc search bisected at 0.636 V, where both the
operating point and the transient operating point put node 2 112 mV below vcm. A power-up
transient of 40 µs at a fixed Vc (plain ngspice on the bench's netlist at ss_hot with iref
10% low; 3.0/2 µm on the extraction of 3.4/2 µm at code 10 with the width of xmoff edited,
the others on their own extraction and code) shows that below some Vc the filter powers up
with node 2 about 115 mV low and nodes 1 and 3 15 to 35 mV high, and stays there. A larger
dead zone raises that Vc:

==============  ====================  ==================
xmoff           latched at and below  settled at vcm at
==============  ====================  ==================
12/6 µm, old    0.625 V               0.636 V
3.0/2 µm        0.615 V               0.625 V
3.2/2 µm        0.624 V               0.632 V
3.4/2 µm        0.636 V               not run
3.6/2 µm        0.640 V               0.648 V
==============  ====================  ==================

With xmoff at 3.0/2 µm the node common modes rang at 137.8 mV under the -0.3 V input shift at
ff_hot (cm_hold), where 3.2/2 µm gave 8.3 mV and 3.6/2 µm 5.3 mV in single runs. xmoff was
therefore set to 3.2/2 µm. The model bench fitted the output common mode 11 mV below vcm at
ff_hot, and the filter tuned at 0.648 V at ss_hot with iref 10% low, 24 mV above the last
latched point (the old cells tune there at 0.660 V, 35 mV above theirs).

The layout put the CMFB devices on the two rows beside the gap between the NMOS and PMOS
bands, so that the jumpers of trim, sd, sb and tg crossed only that gap, and the sense
capacitors beside the sense resistors, which took about 10 fF each off cm, outp and outn.
xmtop had 4 fingers of 3.5 µm (note 5.3). The unit pins fell to 0.775 pF out and 0.695 pF
in per side, and ``make code`` resized the nodes and chose code 9.

The clean-clone CI run of these cells (``.ci/run``, 2026-12-25) read pm_cm 54.0 to 60.0°
(node 2, ff_hot least), pm_cm_cross 52.4° at ff, 1.71 V, 85 °C, model_edge 0.99 to 1.68%,
ripple_incm_high 0.470 dB at ff_cold, ripple_iref 0.570 dB at ss_hot with iref 10% high
(0.483 dB with iref 10% low), and bias_ring 162 mV at ss_cold (229 mV before). But cm_hold
read 139.9 mV at ff_hot, against 77 mV at ff_cold in the listed miss, so the node common
modes rang under the -0.3 V shift as with 3.0/2 µm, although a single startup run on the
working tree before ``make code`` and the nodesets were redone had read 8.3 mV. The two
hazards leave no dead zone with margin on either side: the latch wants a smaller xmoff and
the ringing a larger one. Since cm_hold grew by more than a tenth of its listed figure, the
cells, layout, code and register went back to those of note 1.36, and pm_cm and pm_cm_cross
stay in signoff/pending. The deck's couplings were kept. Note 1.38 takes this amplifier again
with the full low clamp of note 1.33.

1.38 Faster trim amplifier with the full low clamp
--------------------------------------------------
The cells of note 1.37 with xmoff at 3.2/2 µm (xmtop 0.7 I1 in 4 fingers of 3.5 µm, the CMFB
rows beside the band gap, the sense capacitors beside the resistors) were taken again, and the
low clamp went back to its full current of note 1.33: a 25 µA tail and pair, 10/2 µm diodes
and a 6 to 1 excess mirror. ``make code`` chose code 9 (unit pins 0.777 pF out and 0.696 pF
in per side), and the nodesets and the cmloop deck were regenerated. With the clamp reference
at 0.8 of the tail, ``signoff sim signoff/yamgmc.toml startup`` read cm_hold 10.0 mV at ff_hot
and at most 0.24 mV elsewhere: under the -0.3 V shift node 2 sat 104 mV low and node 1 50 mV
high, still drifting by about 4 mV/µs at the end of the window, a slow settle and not a ring.
The cmloop bench read pm_cm 53.7 to 60.1° and pm_cm_cross 52.2° at ff, 1.71 V, 85 °C, and the
ac bench at ss_hot with iref 10% low tuned at 0.648 V.

The power-up latch of note 1.37 was then traced with plain ngspice on the ac bench's netlist at
ss_hot with iref 10% low: a transient operating point of 40 µs at a fixed Vc, and, from such a
start, Vc ramped over 60 µs. With the 0.8 reference a start at 0.625 V or below left node 2
107 mV low and nodes 1 and 3 12 and 27 mV high. A ramp up from a latched start at 0.60 V held
that state up to 0.642 V and left it only between 0.642 and 0.650 V, past the tuned 0.648 V,
while a ramp down from 0.66 V held node 2 near vcm down to 0.585 V: the filter has two states
from about 0.585 to 0.645 V. In the low state the trim line of x12 and x32 sat at 0.147 V,
with xmtop in triode and the trim range spent, and the low clamp had only begun (qd at 0.95 V).
Node 2's common-mode conductance is then the clamp's alone, and the positive common-mode loops
of note 1.6 through nodes 1 and 3 hold the state. A clamp that takes over where the trim range
ends closes that gap. The table gives the clamp reference (xmlr1) against the latch. The 0.8
row is the extraction of the drawn 0.8 reference, the next four edit its xmlr1, and the last is
the extraction of the drawn 0.7 reference.

========================  ==============================  ========================================
clamp reference           fixed-Vc start at ss_hot,       other effect
                          iref 10% low
========================  ==============================  ========================================
0.8 of the tail           node 2 low at 0.625 V and below  ramp up leaves the latch at 0.642-0.650 V
0.7 of the tail           node 2 low at 0.60 V and below   ramp up leaves the latch at 0.600-0.613 V
0.65 of the tail          holds down to 0.60 V             node 2 30 to 70 mV high from 0.58 V down
0.6 of the tail           holds down to 0.60 V             node 2 23 to 45 mV high from 0.58 V down
0.5 of the tail           node 2 low at 0.56 and 0.50 V    clamp on at balance
0.7, drawn and extracted  node 2 99 mV low at 0.60 V,      ramp up leaves the latch at 0.600-0.625 V,
                          held at 0.605 V and above        ramp down holds to 0.593 V
========================  ==============================  ========================================

Below 0.7 of the tail node 2 is pushed to the high side at low Vc, where the high clamp, at 0.8
of its own tail, holds it. A dc sweep of the low clamp alone at tt, with ideal tail and
reference currents (plain ngspice), passes 0.5 µA of excess 65 mV below vcm at 27 °C and
69 mV at 85 °C with the 0.7 reference, against 102 and 109 mV with 0.8. The clamp is thus
off at every tuned operating point, where the node common modes sit within 12 mV of vcm; its
excess reaches 7.5 µA, 45 µA into each output. The fixed-Vc
starts and the ramps were run outside CI, on copies of the ac bench's netlist. At tt, ss_cold,
ff_cold and ff_hot with iref 10% low the same fixed-Vc start at 0.60 V left node 2 63 to
103 mV low, well below where those cases tune (0.740 to 0.829 V), in line with the common-mode
ranges of the datasheet's section on tuning.

``signoff run signoff/yamgmc.toml`` on the working tree with the 0.7 reference read pm_cm
53.65 to 60.02° (node 2, ff_hot least), pm_cm_cross 52.07° at ff, 1.71 V, 85 °C, cm_hold 0.02
to 1.18 mV, model_edge 1.00 to 1.69%, ripple_incm_high 0.469 dB at ff_cold, ripple_iref
0.572 dB at ss_hot with iref 10% high (0.552 dB listed before), bias_ring 156 mV at ss_cold
and power 5.20 mW at tt, against 4.90 mW with the half clamp. The planted fault aimed at
model_edge now fails its row.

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

2.6 Input common-mode buffer connected again
--------------------------------------------
With the operating-point guesses of note 4.7 every operating point of the filter with vcbufi
on the input units' P1 gates converges by Newton alone at the five corners, so vcbufi drives
vcbi again. The tone bench at ff_cold then reads +0.11 dB and -0.71 dB with the input
common mode 50 mV high and low, against +1.45 and -2.51 dB with the input units on vcb
(``signoff sim signoff/yamgmc.toml ac tone --corner ff_cold``).

2.7 Held input common-mode shift beyond the range of vcbufi
-----------------------------------------------------------
The cm_hold row read 357 to 411 mV at tt, ss_hot, ff_cold and ff_hot on the +0.3 V shift (note
1.29). Copies of the startup deck with more nodes saved, run in plain ngspice, show that
vcbufi did not lift vcbi by 0.3 V. These copies lack the hsa compatibility mode that signoff
sets, which moves the tuned Vc by 5 to 6 mV, and the figures of this paragraph are read from
them. The bare native pairs of vcbufi ran out near 0.13 V, and vcbi rose by 0.128 V at tt and
by 0.158 V at ff_hot. The input units' z nodes rose by 0.17 to 0.19 V, not 0.3 V, and their
source IB kept 0.46 V (tt) and 0.75 V (ff_hot) across it, so the reading of note 1.29 does not
hold. The N1 gates rose by 0.3 V and the x nodes by only 0.18 to 0.19 V, so N1 of both input
units conducted more and pulled node 1 down to 0.70 to 0.78 V. The trim lines of node 1 fell
by 0.15 V, the low clamps engaged and nodes 2 and 3 relaxed from clamp to clamp (node 2 from
0.87 to 1.22 V at ff_hot). With the input units' P1 gates on vcb the same deck at ff_hot still
relaxed (node 2 from 0.89 to 1.21 V), so the fault is the input common mode that vcbi leaves
uncorrected, not vcbi itself. In two more copies at ff_hot vcbi was driven by a behavioural
source as a test only. With vcbi at vc plus the whole shift, node 1 held at 0.861 V and every
node common mode stayed within 1 mV peak to peak. With the shift clipped at 0.22 V, node 2 still swung from 0.84 to
1.22 V. A limit on vcbi therefore cannot mend the row at ff_hot, and vcbi must follow the shift over
its whole 0.3 V there.

Each pair of vcbufi is now degenerated. The main pair and each half pair have split tail
sinks with high_po_0p35 poly between their sources, one 150 µm unit for the main pair and two
for each half pair at half the current, so that the gain from the input common mode to vcbi
stays at one and no pair runs out within ±0.3 V. A DC sweep of the buffer alone at tt (a
plain ngspice copy of the vcbiloop deck without its unit loads) follows within 4 mV from -0.3
to +0.3 V of shift at vc = 0.4, 0.73 and 1.2 V, and within 0.5 mV at ±50 mV, against 5 mV
before. No current is added. The loop now crosses over at 0.14 to 0.23 MHz, against 0.79 to
0.97 MHz at tt before. The results in the table below come from
``signoff sim signoff/yamgmc.toml startup vcbiloop --corner CORNER`` after
``design/nodeset.py`` was rerun. The column before is the same startup run on the previous
commit, except at ff_cold, where it is the clean-clone run of the README.

=========  ===============  ==============  ==========  ================  =======
corner     cm_hold before   cm_hold after   settle_us   vcbi_follow (mV)  pm_vcbi
=========  ===============  ==============  ==========  ================  =======
tt         363.0 mV         0.12 mV         5.59        0.35              91.3°
ss_cold    0.007 mV         423.4 mV        6.08        1.30              91.8°
ss_hot     403.2 mV         0.53 mV         5.76        0.48              91.5°
ff_cold    411.1 mV         0.28 mV         5.52        0.23              91.2°
ff_hot     357.2 mV         0.65 mV         5.44        0.58              91.0°
=========  ===============  ==============  ==========  ================  =======

The power bench at tt gives 5.378 mW as before. The ac bench at tt gives 0.392 and 0.381 dB
of ripple with the input common mode 50 mV high and low. At ff_cold the figures are 0.581
and 0.584 dB, which miss 0.5 dB with the ripple row itself (note 3.12). The tone bench gives
-0.41 and -0.17 dB at tt and -0.30 and -0.22 dB at ff_cold, against -0.15 and -0.48 dB and
+0.11 and -0.66 dB in the clean-clone run.

2.8 Held shift at ss_cold with vcbi following
---------------------------------------------
With the buffer of note 2.7 the +0.3 V shift at ss_cold sets nodes 2 and 3 relaxing
(cm_hold 423.4 mV, node 2 from 0.86 to 1.29 V), where the bare pairs held it (0.007 mV). At
ss_cold the input units' z node sits at 1.358 V against a 1.71 V supply, and following the
shift (vcbi rises by 0.289 V) takes it to 1.595 V, so the source IB has only 0.115 V across
it. The x nodes then rise by 0.22 V, N1 conducts more and node 1 swings from 0.72 to 0.79 V,
about the onset of its low clamps (hsa copy of the startup deck). In a plain copy the bare
pairs followed by 0.106 V there, so node 1 sat deeper in its clamps at 0.737 V and held.
Three attempts to limit the shift at ss_cold alone were run.

- Shorter degeneration units let the pairs' own compression limit the shift, and it limits
  most at the cold corners. Copies of the startup deck in the hsa mode with 32 and 53 µm
  units followed by 0.182 and 0.227 V at ss_cold and still read 423 mV. The startup bench
  with 53 µm units gave 0.20 mV at tt, 0.24 mV at ss_hot, 0.21 mV at ff_cold, 6.8 mV at
  ff_hot and 423.4 mV at ss_cold, and a plain copy at ff_hot showed vcbi still creeping at
  0.34 V of shift, so the 150 µm units are kept. Plain ngspice copies had held at ss_cold
  with 32 and 53 µm and are not used as evidence.
- A fixed limit on the shift cannot serve every corner, because ss_cold holds with the bare
  pairs (0.106 V in a plain copy) and relaxes with 0.182 V, while ff_hot relaxed with 0.22 V
  in a plain copy with a behavioural limit.
- A replica of the source IB and of P1 with its gate on vc, sized to switch most of the
  pairs' tail current off when the replica has less than about 0.45 V of headroom, was tried
  in a DC sweep of the buffer alone at ss_cold. With that share off, the remaining current
  still let vcbi follow by 0.19 V at +0.3 V, the buffer ran out below -0.1 V of shift, and
  the small floor devices left a 5 mV offset, so it was not taken into the filter.

A limit that follows the source IB's headroom through vcbi itself would clip vcbi below the
1.25 V that the vcbi_follow row needs at vc = 1.2 V and ss_cold, where z would sit above the
supply. The limit must therefore act on the shift, keep at least the ±50 mV of the input
common-mode range linear at every vc, and hold the shift near 0.1 V when the input units'
headroom at the tuned Vc is as small as at ss_cold. The row stays open at ss_cold only.

2.9 Headroom sense for the held shift
-------------------------------------
The startup bench was rerun on the current cells before this attempt
(``signoff sim signoff/yamgmc.toml startup --corner CORNER``). The held shift reads as in the
table below, so the row still fails at ss_cold alone.

=========  ========  ==========  =========
corner     vc (V)    cm_hold     settle_us
=========  ========  ==========  =========
tt         0.731     0.12 mV     1.92
ss_cold    0.751     432.3 mV    4.24
ss_hot     0.653     0.53 mV     3.15
ff_cold    0.785     0.05 mV     1.49
ff_hot     0.707     0.17 mV     1.99
=========  ========  ==========  =========

Copies of the ss_cold, ss_hot and tt runs of that bench, in the run folder's hsa mode, had
the input common mode seen by the vcbufi half pairs clipped by a behavioural source above
vcm, as a test only. At ss_cold the nodes held with the shift clipped at 0.12, 0.15, 0.19 and
0.23 V (0.08 to 0.09 mV), but a clip at 0.2 V gave 369.9 mV at tt and 404.9 mV at ss_hot. So
tt and ss_hot need the whole shift as ff_hot does, and the limit must switch between the
corners rather than sit at one value. Note that the degenerated pairs of note 2.8 relaxed at
ss_cold with a DC follow of 0.18 and 0.23 V, where the ideal clip holds.

The input units' z node was read against a replica in a DC sweep of vcbufi with the vcbiloop
load (schematic units, hsa). Its headroom to vdd at the tuned Vc is 0.36 V at ss_cold, about
0.63 V at tt and ss_hot, 0.69 V at ff_cold and 0.94 V at ff_hot. A copy of the units' source
at a hundredth of their width, feeding an lvt copy of P1 with its gate on vc, sits 0.09 to
0.13 V above z at every corner. A regular-flavour copy of P1 does not track, since its offset
from z grows from 0.35 V at ss_cold to 0.69 V at ff_hot.

The buffer tried has two blocks of one main pair and two half pairs on the folded nodes,
with their tails steered by an nfet comparator (0.5 µA) between the replica node and a
threshold of 1 µA across 464 µm of high_po poly below vdd.

- The fixed block, on below the threshold, has its main pair at 1 µA with 33 µm of
  degeneration and its half pairs at 0.42 µA with 46 µm, so its half pairs saturate first
  and the shift is held near 0.11 V at ss_cold. Its small-shift gain is held at one by the
  shorter half-pair poly.
- The switched block, on above the threshold, is scaled exactly (1.4 µA and 300 µm, half
  pairs at 0.7 µA and 600 µm), so its gain is one at any tail current and it follows the
  whole shift.

A first form with one set of half pairs, their tails made of a fixed floor and a replica
share, lost the small-shift gain wherever the floor was alone (-15 mV at +50 mV, ss_cold,
vc = 1.2 V), because the pairs' 2nUt/I at 0.35 µA is of the order of their poly. The
fixed block with 10% less half-pair current than an exact copy ran away at ff_cold (vcbi at
0.69 V above vc at +0.15 V of shift), so 16% is used.

In the DC sweep the two-block buffer followed +/-50 mV within 4 mV at vc = 0.75 and 1.2 V at
ss_cold and held +0.3 V of shift to 0.115 V there. It followed +0.3 V within 1 mV at ff_cold
with the fixed block steered off, and within 4 mV at tt and 10 mV at ff_hot in an earlier step
in which the fixed block stayed on. The threshold poly rises from 0.349 V at ss_cold to
0.433 V at ss_hot, so at ss_hot the switched block was only half on at vc = 0.75 V.

With the nodesets rewritten by design/nodeset.py, the startup bench read 1.84 mV at tt (settle
4.02 µs) and 2.37 mV at ff_hot (4.16 µs), but stopped at ss_cold in its Vc search, with a node
common mode 105 mV off vcm at vc = 0.7425 V. Every operating point there after the first
needed gmin or source stepping or ngspice's transient fallback. In copies of that deck running
four operating points (0.73 to 0.78 V), Newton alone converged with the comparator removed or
with both its gates on vdd, and failed whenever one side of it was off, also with 50 to 150 nA
kept in every tail and with a degenerated comparator. With the sense circuit alone added to
the buffer of note 2.7, the failure followed the comparator's lvt load diodes (2/2 µm, one
finger, also 8/1 µm): with regular pfet diodes, or lvt diodes of 16/1 µm in two fingers as
xmcas, all four points converged by Newton. With those diodes and mirrors in the whole
two-block buffer and its nodesets rewritten, the startup bench still stopped at ss_cold
(105 mV off vcm at vc = 0.73 V) and read 3.71 mV at ss_hot (settle 4.24 µs). With the P1 copy
also at 16/1 µm in two fingers, three of the four points converged by Newton and vc = 0.78 V
still fell back to a second solution. With the comparator pair and the replica source in two
fingers as well, every point landed on the right solution but one still came from the
transient fallback, and the startup bench again stopped at ss_cold (105 mV off vcm at vc =
0.73 V) while reading 1.61 mV at tt (settle 4.16 µs). The buffer was therefore not taken into
the cell, and cells/vcbufi.spice is that of note 2.7. A headroom sense whose operating points
converge by Newton from the nodesets at every Vc of the search is the next step. The row stays
open at ss_cold.

2.10 Node 1 common mode under mismatch with the degenerated pairs
-----------------------------------------------------------------
The clean-clone CI run on the commit "Crossings rerun with the bias start-up, vcbufi
degeneration and node 2 lag" gave no offset figure for mismatch sample 18 at tt, whose Vc
search stopped at its first point (vc = 0.73 V) with node 1 42.6 mV off vcm against the
40 mV of the check. Newton had converged. The degeneration of note 2.7 lowers the pairs' gm,
so the mismatch of the folded stage moves vcbi further from vc, and node 1 follows the input
units. In copies of that sample's deck in the run folder's ngspice mode, node 1 sat 14.7 mV
off vcm with the bare pairs, and 20.1, 22.8, 29.4 and 42.6 mV off with units of 32, 53, 100
and 150 µm. The units are now 53 µm. The offset bench (``signoff sim signoff/yamgmc.toml
offset --corner tt --samples 30``) then gives a figure for every sample, with node 1 within
4.8 to 22.7 mV of vcm and a sigma of 2.94 mV. With 53 µm the startup bench reads cm_hold
0.195 mV at tt, 0.254 mV at ss_hot, 0.192 mV at ff_cold and 4.99 mV at ff_hot, and vcbiloop
reads vcbi_follow 0.55 to 2.30 mV and pm_vcbi 91.9 to 93.5° over the five corners.

2.11 Held shift at ss_cold after the merges
-------------------------------------------
The clean-clone CI run on the commit "cm_hold pending reason with the attempts of notes 2.8
and 2.9", with the 53 µm units of note 2.10, the bias start-up of note 4.12 and the node 2
lag of note 3.14 together, read cm_hold 0.017 mV at ss_cold, and 0.195 mV at tt, 0.254 mV at
ss_hot, 0.192 mV at ff_cold and 4.99 mV at ff_hot, so the row left the pending list. The 53 µm
units had read 423 mV at ss_cold on the cells of note 2.8, before those merges, and the cause
of the change at ss_cold was not traced. The pairs' own compression at the cold corner limits
the shift there (note 2.8), so the hold at ss_cold rests on the same mechanism that failed
before and has no measured margin against it. The startup bench takes no iref or supply
variant, and none was run.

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

3.12 Passband droop at ff_cold
------------------------------
The ripple row reads 0.577 dB at ff_cold against 0.5 dB, and 0.27 to 0.42 dB at the other
corners (``signoff sim signoff/yamgmc.toml ac --corner ff_cold``). The response is not
equiripple there: it falls from -0.25 dB at DC to -0.90 dB at the ripple edge (4.05 MHz) and
has no peak in between, so the loss of the units (finite gm/go and the Rcm pair, which the
low resistor corner lowers) rounds the edge. design/ladder.py shows the size of the effect:
a unit gain gm/go of 30 alone takes the 0.25 dB prototype to 0.50 dB, and a predistortion of
the node capacitors brings that to 0.44 dB. Three attempts are recorded: the 0.25 dB ladder
(note 3.7 and R15, 0.544 to 0.522 dB), the gate-lag resistors against the unit's lead
(notes 1.19 and 1.25), and the connected vcbufi, which left the row at 0.55 to 0.58 dB. The
predistortion was not run on the transistors. The row stays open.

3.13 Unit loss and the capacitor predistortion
----------------------------------------------
The unit loss of note 3.12 was read from the transistors. At ff_cold tcell_gm gives a
gm·Rout of 62.0 with the Rcm pair at vcb = 0.771 V, and 55.8 to 70.0 at the other corners
(``signoff sim signoff/yamgmc.toml tcell_gm --corner CORNER``). With these figures alone
design/ladder.py predicts 0.36 to 0.39 dB of ripple at every corner and 0.378 dB at ff_cold
(``build/venv/bin/python design/ladder.py --fast``), against 0.577 dB in the ac bench, so
the loss does not explain the droop by itself. design/ladder_corners.py measures the
two-port admittances of one extracted gm_core at the tuned Vc of each corner and the drawn
node capacitors of cells/yamgmc.spice at code 1, and solves the ladder's half circuit from
them. The table below gives its figures without the lag of note 3.14
(``build/venv/bin/python design/ladder_corners.py --lag --predistort``) beside those of
``signoff sim signoff/yamgmc.toml ac --corner CORNER`` on the cells of the commit "README
run, CI time and CPU table from the last clean-clone run". The phase is that of the unit's
y21 at 5 MHz against 10 kHz, positive for a lead.

=========  ===========  ======  ==============  ==================  ============
corner     phase (deg)  gm/g22  half circuit    same, phase held    ac bench
=========  ===========  ======  ==============  ==================  ============
tt         -0.42        69.2    0.347 dB        0.449 dB            0.387 dB
ss_cold    -0.41        76.2    0.340 dB        0.436 dB            0.364 dB
ss_hot     -1.27        69.7    0.210 dB        0.457 dB            0.269 dB
ff_cold    +0.33        62.3    0.537 dB        0.468 dB            0.577 dB
ff_hot     -0.27        60.8    0.408 dB        0.474 dB            0.419 dB
=========  ===========  ======  ==============  ==================  ============

The half circuit reads 0.01 to 0.06 dB below the bench and keeps its order. With the unit's
phase held at its 10 kHz value every corner reads 0.44 to 0.47 dB, so the loss of output
conductance, input conductance and reverse admittance is much the same at all five corners.
The unit's phase lag, which the gate resistors set, recovers most of it at four corners. At
ff_cold, with low resistors, the unit leads by 0.33° at 5 MHz instead, while it lags by
1.27° at ss_hot, with high resistors. A predistortion of the node capacitors moves every
corner the same way, so it trades the droop at ff_cold against peaking at ss_hot.

The predistortion search of design/ladder_corners.py scales the drawn C1, CL, C3 and C2,
keeps gm within 0.97 to 1.04 of its tuned value and the stopband from 15 to 29 MHz above
38 dB, and finds no set below 0.506 dB at ff_cold. Two sets, given as factors on the
per-side totals of design/ladder.py, were drawn and run on the transistors with the ac
bench, and the table below gives the ripple rows. The first set came from an earlier pass
of the same half circuit, and the second takes 1.5 times its step.

=====  =====  =====  =====  =====  =======================  =======================
set    C1     CL     C3     C2     ff_cold (high, low cm)   ss_hot (high, low cm)
=====  =====  =====  =====  =====  =======================  =======================
none   1      1      1      1      0.577 (0.588, 0.565)     0.269 (0.269, 0.261)
first  1.146  0.960  1.209  0.788  0.512 (0.521, 0.501)     0.461 (0.464, 0.444)
1.5×   1.218  0.940  1.313  0.682  0.538 (0.548, 0.527)     0.566 (0.566, 0.546)
=====  =====  =====  =====  =====  =======================  =======================

The first set also drew a 0.99 µm bank square on node 2, below the kit's 1.0 µm, and its
stopband at ff_cold was 38.6 dB. Neither set was run at the other corners, and neither was
kept.

3.14 Node 2 lag against the spread of the unit phase
----------------------------------------------------
G21 and G23 now take node 2 through a res_high_po_0p69 of 1.90 µm per side (1.42 kΩ at tt),
which forms a lag with their own input capacitance and a 20 fF wire load. This is the lag
network of note 3.4 without its capacitor. The resistor follows the resistor corner as the
gate resistors do, so the spread of the unit phase stays, but the whole spread moves
towards lag, where the unit loss of note 3.13 is cancelled. The half circuit of note 3.13
gives 1486 Ω at tt for the least worst-corner ripple, 0.387 dB at ff_cold and ss_hot
(``--lag``), and 0.394 dB at ff_cold with the drawn 1.42 kΩ. The ac bench reads ss_hot
0.07 dB higher than the half circuit and ff_cold 0.04 dB higher, so three lengths were run
at both corners, and the table below gives their ripple rows. The 1.90 µm length balances
the two corners and is kept.

==========  =======================  =======================
length      ff_cold (high, low cm)   ss_hot (high, low cm)
==========  =======================  =======================
2.10 µm     0.420 (0.430, 0.408)     0.458 (0.459, 0.450)
1.75 µm     0.443 (0.453, 0.431)     0.435 (0.435, 0.426)
1.90 µm     0.433 (0.444, 0.421)     0.445 (0.445, 0.436)
==========  =======================  =======================

The lag adds no capacitance to node 2 beyond its wire, so the node capacitors and banks
are unchanged and every MIM keeps its width. No DC current flows in the resistors, and the
operating points and nodesets are unchanged but for the two new nodes. The code search
(``make code``) chose code 1 again, at vc_v = 0.7323 V against the 0.7344 V at which one
unit gives 130 µS at tt. The table below gives the ac bench at the five corners with the
kept length and code 1 (``signoff sim signoff/yamgmc.toml ac --corner CORNER``).

=========  ==========  ======  =========  ===========  ==================
corner     edge (MHz)  Vc (V)  stop (dB)  ripple (dB)  high, low cm (dB)
=========  ==========  ======  =========  ===========  ==================
tt         5.015       0.7323  39.47      0.239        0.237, 0.241
ss_cold    4.996       0.7605  38.98      0.255        0.254, 0.244
ss_hot     5.008       0.6589  38.71      0.445        0.445, 0.436
ff_cold    5.016       0.7855  40.08      0.433        0.444, 0.421
ff_hot     5.011       0.7042  39.98      0.270        0.276, 0.262
=========  ==========  ======  =========  ===========  ==================

The other rows that the lag can move were run at every corner (``signoff sim
signoff/yamgmc.toml BENCH --corner CORNER``), and the table below gives each figure with
that of the clean-clone run of README section 2 in brackets. The node 2 common-mode margin
rose slightly at every corner. The latch, startup and cm_hold rows at ff_cold read 1.135 µs,
5.568 µs and 406.0 mV, against 1.139 µs, 5.555 µs and 411.1 mV. The model bench, whose top
keeps the lag resistors, gives an edge error of 0.642% at tt and 0.587% at ff_cold, against
0.701% and 0.605%, and was not run at the other corners.

==================  =========  ===============  ===============  ===============  ===============  ===============
row                 bench      tt               ss_cold          ss_hot           ff_cold          ff_hot
==================  =========  ===============  ===============  ===============  ===============  ===============
pm_cm (deg)         cmloop     57.27 (56.65)    59.35 (58.69)    58.38 (57.68)    54.73 (54.15)    52.36 (51.76)
function (dB)       tone       -0.345 (-0.353)  -0.264 (-0.274)  -0.455 (-0.468)  -0.275 (-0.281)  -0.419 (-0.429)
function_incm_high  tone       -0.141 (-0.152)  +0.040 (+0.021)  -0.488 (-0.509)  +0.118 (+0.108)  -0.282 (-0.296)
function_incm_low   tone       -0.471 (-0.476)  -0.449 (-0.447)  -0.232 (-0.235)  -0.659 (-0.662)  -0.499 (-0.504)
im3 (dBc)           twotone    -48.41 (-48.56)  -46.64 (-46.81)  -54.69 (-55.07)  -42.63 (-42.78)  -49.44 (-49.69)
noise (µVrms)       noise      167.6 (166.8)    148.9 (146.8)    162.1 (160.7)    171.0 (169.7)    188.6 (186.7)
bank_step (%)       capbank    1.984 (1.984)
bank_step_spread    capbank    2.223 (2.223)    2.076 (2.076)    2.181 (2.181)    3.234 (3.234)    3.247 (3.247)
code_monotonic      codesweep  1 (1)            1 (1)            1 (1)            0 (0)            1 (1)
==================  =========  ===============  ===============  ===============  ===============  ===============

At ff_cold the code sweep falls from 6.904 MHz at code 0 to 5.708 MHz at code 11, then
reads 5.974, 5.534, 5.795 and 5.709 MHz at codes 12 to 15. Every code from 8 up needs
source stepping or the transient fallback, and the three from source stepping (12, 14 and
15) read high. The same bench on the cells before the lag (a copy of that commit) needed
them at codes 8, 9 and 11 to 15 and read high only at code 12 (5.916 MHz, from source
stepping), so the fault of note 4.10 stays with the same cause and now reaches two more
codes.

With the lag the ripple row and both shifted rows meet at every corner, 0.445 dB at worst
(ss_hot). The ac bench also runs every corner with iref 10% low and high for the tuning
rows, and no row judges the ripple of those runs. The table below gives it with the input
common mode at vcm, with the figures of the same runs on the cells before the lag in
brackets (ff_hot was not run before).

=========  ===============  ===============
corner     iref 10% low     iref 10% high
=========  ===============  ===============
tt         0.222 (0.391)    0.249 (0.361)
ss_cold    0.241 (0.390)    0.246 (0.382)
ss_hot     0.355 (0.240)    0.504 (0.319)
ff_cold    0.483 (0.586)    0.428 (0.572)
ff_hot     0.327            0.239
=========  ===============  ===============

At ss_hot with iref 10% high the ripple reads 0.504 dB, over the 0.5 dB of the ripple row,
and at ff_cold with iref 10% low it reads 0.483 dB. The ripple rows hold at the nominal
iref only. To hold the ripple over the datasheet's iref range as well, the spread of the
unit phase must be closed in the unit, for instance by a lag that moves less with the
resistor corner.

3.15 Ripple at the ends of the iref range
-----------------------------------------
The ripple of the iref runs of note 3.14 is now judged by the project row ripple_iref (at
most 0.5 dB with iref 10% low and 10% high at every corner), because the datasheet states
iref as 10 µA ± 10% and the tuned Vc follows it. With the bias start-up of note 4.12 and the
vcbufi pairs of note 2.7 merged, ``signoff sim signoff/yamgmc.toml ac --corner CORNER`` on
the commit "Ripple row at both ends of the iref range" gives the table below.

=========  ===========  ============  =============
corner     ripple (dB)  iref 10% low  iref 10% high
=========  ===========  ============  =============
tt         0.239        0.239         0.254
ss_cold    0.261        0.244         0.255
ss_hot     0.441        0.351         0.499
ff_cold    0.451        0.486         0.460
ff_hot     0.263        0.305         0.246
=========  ===========  ============  =============

Every figure meets 0.5 dB, but ss_hot with iref high and ff_cold with iref low sit within
0.015 dB of the limit, and the bias change raised ff_cold from 0.433 to 0.451 dB. A longer
or shorter lag moves these two ends against each other, so the margin can only come from a
smaller spread of the unit phase over the resistor corner. At the crossing corners of
doc/crossings.rst the ripple misses at ss_cold_lowrc (0.72 dB), ff_hot_highrc (0.60 dB) and
sf_low_hot (0.54 dB), where the resistor corner is set against the transistor corner.

3.16 Off-vcm state at sf_high_cold
----------------------------------
At sf_high_cold and fs_high_cold (1.89 V, -20 °C) the operating point at vc = 0.73 V once
failed Newton from the nodesets, and gmin and source stepping settled on a state with a node
common mode 98 mV off vcm, so the ac and startup benches gave no figure there. With the
nodesets refitted over every corner and crossing (note 4.7), every operating point of
``signoff sim design/crossings.toml ac startup --corner sf_high_cold,fs_high_cold -j 2``
converges by Newton alone, and the two crossings give the figures below. The cm_hold row of
the startup bench misses at both, which is the held input common-mode shift of note 2.8 and
not an operating point.

============  ======  ==========  ===========  ================  =============
crossing      Vc (V)  edge (MHz)  ripple (dB)  start-up (µs)     cm_hold (mV)
============  ======  ==========  ===========  ================  =============
sf_high_cold  0.8058  4.984       0.277        2.539             334.9
fs_high_cold  0.8120  4.988       0.498        2.339             117.1
============  ======  ==========  ===========  ================  =============

design/offstate.sp tells whether the state holds (``signoff sim design/offstate.toml offstate
--corner sf_high_cold,fs_high_cold -j 2``). It guesses only the six ladder nodes, at vcm or
with node 2 at 0.98 V and nodes 1 and 3 at 0.76 V, at vc = 0.73 and 0.81 V. At sf_high_cold
and 0.73 V both guesses fail gmin stepping, and source stepping ends with nodes 1, 2 and 3 at
-31.0, +95.7 and -75.3 mV from vcm. A transient that starts with the ladder nodes held at
that state (.ic) stays there for about 0.2 µs (node 2 at +95.1 mV), swings to -321.6 mV at
0.5 µs and settles within 1 µs at -7.95, -5.32 and -6.21 mV, the solution that the nodesets
give. At 0.81 V, and at fs_high_cold at both Vc, every guess ends near vcm (at fs_high_cold
only through ngspice's transient operating point). The state is an unstable DC solution of
the positive common-mode loops of note 1.6 and not a second stable state, so the nodesets
are the fix and no cell was changed.

3.17 Node 2 lag against the resistor corner at the crossings
-------------------------------------------------------------
With the cells of note 3.15 the ripple row missed at ss_cold_lowrc (0.72 dB), ff_hot_highrc
(0.60 dB) and sf_low_hot (0.54 dB), where the resistor corner is set against the transistor
corner. The node 2 lag of note 3.14 is a poly resistor, so it follows the resistor corner
while the lead that it cancels follows the units. Before a tracking resistor was drawn, the
lag length alone was swept on the resized unit, with a copy of the ac bench that judges no row
(``signoff sim design/lagsweep.toml acq --corner CORNER --at lag2_l=LENGTHS -j 2``). The
table gives the ripple, with the input common mode 50 mV high and low in brackets.

==========  =======================  =======================  =======================
length      ss_cold_lowrc            ff_hot_highrc            ss_cold
==========  =======================  =======================  =======================
1.44 µm                                                       0.299 (0.294, 0.316)
1.50 µm     0.634 (0.680, 0.547)     0.535 (0.504, 0.581)
1.90 µm     0.589 (0.634, 0.605)     0.593 (0.563, 0.642)     0.347 (0.295, 0.365)
2.40 µm     0.569 (0.615, 0.483)     0.672 (0.640, 0.723)
==========  =======================  =======================  =======================

At ss_cold, 1.44 µm scales the lag by 0.76, near the ratio of the kit's low to high sheet
resistance of res_high_po (277 against 370 Ω per square), so it gives the lag of the low
resistor corner with the transistors, capacitors and gate resistors left at ss_cold, and the ripple falls from 0.347 to 0.299 dB instead of rising towards the 0.589 dB
of ss_cold_lowrc. A 26% longer lag at ss_cold_lowrc gains only 0.02 dB. The node 2 lag is
therefore not what misses at ss_cold_lowrc, and a node 2 resistor that tracks the units
cannot bring that crossing to 0.5 dB. What differs from ss_cold is the capacitor corner,
which puts a larger share of each node on the unit pins and tunes Vc to 0.806 V against
0.76 V, and the units' own gate resistors (note 1.9), which sit in the drawn core and follow
the resistor corner in all eight units. At ff_hot_highrc the shorter lag helps but still
misses (0.535 dB at 1.50 µm). The length was left at 1.90 µm, and the gate lag of
note 3.18 was tried in the units instead.

3.18 Gate lag from a PMOS in triode
-----------------------------------
The tcell_gm bench at the crossings (``make crossings`` on the commit "Crossings with the
startup bench on the resized unit, before the gate lag change") gives the unit phase at
5 MHz as +0.83° at ss_cold_lowrc, -1.66° at ff_cold_highrc and -1.33° at ff_hot_highrc,
against -0.85° to +0.23° at the five corners. The ripple follows it, since a lead droops the
passband and a lag peaks it. Most of that lag comes from the gate resistors of note 1.9
(res_high_po_0p35, about 2.75 kΩ at tt), which follow the resistor corner in all eight units.

Each gate resistor was replaced by an LVT PMOS of 7.25/0.5 µm in triode, gate at vss and well
at its own input, so that its VSG is the input common mode and vdd does not move it. It
gives the poly's 2.75 kΩ at tt and follows the PMOS corner and temperature instead
(``signoff sim design/lagsweep.toml gatelag --corner CORNER``): 3.98 kΩ at ss_cold,
2.29 kΩ at ff_cold, 5.06 kΩ at sf_high_cold and 2.14 kΩ at fs_high_cold, against 2.26 to
3.31 kΩ for the poly over every corner and crossing. A first cut in scratch copies
of tcell.spice and the extraction, with two 14.5/0.5 µm devices in series per side and the
old nodesets, gave 0.324, 0.392 and 0.366 dB at ss_cold_lowrc, ff_cold_highrc and
ff_hot_highrc. The drawn version put each device in a well band of its own in
layout/gm_core.py. LVS matched, the unit input pin rose from 0.682 to 0.741 pF, and
``make code`` chose code 7 at 0.7448 V. After ``make nodeset`` and ``make decks``,
``signoff sim signoff/yamgmc.toml ac --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2`` and
``make crossings`` gave the ripple below, with the input common mode 50 mV high and low in
brackets. The poly column gives the same rows on the earlier cells where they were run:
the crossings of the commit named above, ss_cold from note 3.17 and ss_hot from the ac bench
on that commit. The crossing run was stopped before ff_hot_low and ss_cold_high, and
ss_hot with iref 10% low stopped its Vc search at 0.597 V with a node common mode 44.6 mV
off vcm (on the earlier cells that run tuned at 0.593 V and read 0.621 dB of ripple).

==============  =======================  ====================
corner          PMOS gate lag            poly gate lag
==============  =======================  ====================
tt              0.246 (0.256, 0.268)
ss_cold         0.400 (0.347, 0.409)     0.347
ss_hot          0.375 (0.446, 0.329)     0.272
ff_cold         0.353 (0.372, 0.326)
ff_hot          0.307 (0.339, 0.262)
ss_cold_lowrc   0.387 (0.426, 0.308)     0.589
ss_hot_lowrc    0.411 (0.494, 0.361)     0.477
ff_cold_highrc  0.347 (0.335, 0.367)     0.739
ff_hot_highrc   0.261 (0.309, 0.241)     0.593
sf_low_hot      0.502 (0.479, 0.544)     no figure
sf_high_cold    0.698 (0.689, 0.704)     0.277
fs_low_hot      0.712 (0.786, 0.694)     0.273
fs_high_cold    0.673 (0.727, 0.585)     0.498
==============  =======================  ====================

With the PMOS lag the four crossings of transistors against passives met 0.5 dB, but the
skewed corners missed. The PMOS lag is high where the PMOS is slow (unit phase -3.89° at sf_high_cold) and
low where it is fast (+1.53° at fs_low_hot), while the lead that it must cancel does not
follow the PMOS alone. The change was taken back, and the cells stay with the poly gate lag.
A second cut in the same scratch copies kept one 0.9 µm poly segment per side and put a
14.5/0.5 µm PMOS in place of the other, so that half of the lag follows the resistor corner
and half the PMOS. With the nodesets of the poly cells it gave 0.495 dB at sf_high_cold
(0.514 with the input common mode low), 0.451 dB at ss_cold_lowrc (0.494 high), 0.582 dB at
ff_cold_highrc, 0.400 at ss_cold and 0.295 at ss_hot, and fs_low_hot stopped its Vc search
on a node common mode off vcm. Neither cut holds every crossing. A lag that follows the NMOS
as well, such as a transmission gate in triode, is the next attempt. The drawn core fails DRC
in Magic and KLayout with and without this change (licon.2, li.5, ct.2, mcon.2 and LU.2
among others), as ``signoff run signoff/gm_core.toml --only drc`` reports.

3.19 Code at the edge of the bank
---------------------------------
The code search at tt chose code 1 of the codes 1 to 14 that it tried, because the fixed
MIMs had been sized from schematic pin estimates about 12% above what the extracted core
leaves room for. design/unit_caps.py now measures the extracted core's pins (make extract
first), design/ladder.py sizes the nodes from them, and the search runs over all sixteen
codes, so that an end code shows the nodes must be sized again. With the first cut of the
larger unit the nodes sized from the pins alone tuned at code 9.3 (vc = 0.7495 V at code 9
against the unit's 0.7475 V): the drawn filter's edge at the unit's 130 µS sits 3.6% above
the ladder's, which is 1.8 bank steps. design/ladder.py adds those steps to the fixed MIMs
(CODE_CAL), and ``make code`` chose code 8, with vc = 0.7745 V against the unit's
0.7728 V. The wider P1 of note 1.34 and the longer layout rows that came with it added wire
capacitance to the unit outputs (0.805 pF per side), and the search moved to code 9 again,
so CODE_CAL is now 2.7 steps and the search chooses code 8 with vc = 0.7902 V against the
unit's 0.7877 V (benches/code.sp names the run).

3.20 Common-mode MIM after the pins grew
----------------------------------------
The larger N1 grew each unit's input pin from 0.32 to 0.68 pF per side and the loads its
output pin from 0.68 to 0.74 pF. Taking the whole growth off each node's common-mode MIM
left node 2 with 2.14 pF, and the cmloop bench read 43.7° on node 2 at ff_hot. The N1 gate
sits on a source that follows it in common mode, so the input pins load a node's common
mode far less than its difference. Node 2 now carries 2.6 pF, the most that its cells
leave room for with the bank's p-n squares at the kit's minimum, which gave 46.9° with the
4/2 trim loads and 50.7° with the kept 3/1.5 trim loads (note 1.32). Node 1 keeps 1.75 pF,
with 64 to 82° over the corners, and node 3 takes 0.72 pF.

3.21 Node 2 lag at the ends of the iref range
---------------------------------------------
With the larger unit the ripple_iref row read 0.516 dB at ss_hot with iref 10% low, against
0.5 dB, and the DC gain there fell to -0.56 dB against -0.39 dB at the nominal iref. The lag
was swept on a copy of the ac bench that judges no row (``signoff sim design/lagsweep.toml
acq --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at iref_scale=0.9,1,1.1 --at
lag2_l=1.9,2.2,2.5``). The table gives the ripple at the cases that set the choice, with P1
at 640/1.33 µm.

=====================  ========  ========  ========
case                   1.9 µm    2.2 µm    2.5 µm
=====================  ========  ========  ========
ss_hot, iref 0.9       0.553     0.503     0.453
ss_hot, iref 1.1       0.439     0.480     0.519
ff_cold                0.384     0.346     0.355
tt, iref 1.1           0.318     0.347     0.371
=====================  ========  ========  ========

The two ends of the iref range at ss_hot pull the lag in opposite directions, so no length
holds both with margin. P1 at 800/1.33 µm (note 1.34) lifted the tuned Vc of the low end by
20 mV and gave 0.492 and 0.443 dB at 2.2 and 2.5 µm with iref low, and 0.445 and 0.486 dB
with iref high. The lag is now 2.3 µm (design/ladder.py).

3.22 Transmission zero lost with the offset-sized unit
------------------------------------------------------
The ac bench's new notch row found no local minimum of the gain from 8 to 40 MHz at any of
the five corners (0 to 0.003 dB against 3 dB), only a shoulder near -35 dB from 16 to 25 MHz,
where the earlier unit gave a notch of 45 to 49 dB near 16 MHz. The zero needs the simulated
L2 to keep its Q against C2 at 15 MHz, so the unit's phase was read at 5 to 20 MHz on the
extracted core (benches/gm_core_gm.sp with its single frequency extended, vcb 0.735 V). It lags
by 1.6° at 5 MHz, 6.1° at 10 MHz and 13.7° at 15 MHz at tt (10.2° at ff_cold, 18.1° at
ss_hot), and its gm rises 20% from 100 kHz to 15 MHz. Two such units put a negative resistance
in the gyrator with a Q near 2 at 15 MHz. The lag grows much faster than f, so the gate
lag that centres the phase at 5 MHz leaves it far off at 15 MHz. Three attempts were run with
the ac bench on copies of the cells and layout:

==================================  =========================================================
change                              result at tt
==================================  =========================================================
node 2 lag 4.6 µm in place of 2.3   no notch, ripple 0.558 dB
gate resistors 6.0 µm, not 3.0      no notch, ripple 0.99 dB
gate resistors 1.5 µm               0.72 dB at 17.8 MHz (0.37 at ss_hot), ripple_incm 0.66 dB
                                    at ff_cold
==================================  =========================================================

Less gate lag brings a dip back but moves the passband phase, so the zero needs a unit whose
lag at 15 MHz is far smaller with the same phase at 5 MHz. The row stays in
signoff/pending.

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

4.7 Operating points from gmin stepping and the second solution
---------------------------------------------------------------
Every operating point of the filter failed its first Newton iteration from the nodesets of
the six ladder nodes, and took true gmin stepping (about 9 s each at tt, 10 to 24 of them a
deck) or, at ss_cold and in many shifted and mismatch runs, the transient fallback. From a
guess of every named node at its tt solution, Newton converged at once at tt, ff_hot and
ss_hot, but at ss_cold the first point still fell back to a transient, and gmin stepping
settled on other solutions: at 0.45 V at ss_cold and ff_cold node 2 sat at 0.98 to 0.99 V
with nodes 1 and 3 near 0.76 V, and at 0.6 V at ss_cold node 2 sat at 0.76 V with nodes 1
and 3 near 0.9 V. The bias and CMFB nodes move by up to 0.28 V between the corners.
design/nodeset.py (make nodeset) now solves the filter at the five corners and writes each
named node's guess as a line through the mean solution at 1.71, 1.8 and 1.89 V, in vdd,
into benches/nodeset.inc, which testbench.inc, startup.sp and the opened copy in cmloop.sp
include. With it every operating point at 0.6, 0.73 and 0.9 V converged by Newton alone at
every corner, with the node common modes at vcm, and the ac bench at ss_cold took 54 CPU
seconds for its three runs against 195 s a run before. A nodeset on a hierarchical node that
the netlist lacks stops ngspice, and a test checks every guessed node against the cells and
the extraction. After the unit of note 1.24 was merged, a first pass from the six ladder
nodes at vcm alone settled at ss_cold with a node 107 mV off vcm, so the generator now starts
from the committed guesses and falls back to that seed only when they fail.

4.8 Bias loop read above 0 dB beyond 40 MHz
-------------------------------------------
With the loop of note 1.22 opened at the load gate, the signed margin of the yamgmc package
read a second crossing near 40 MHz and -93° at tt, where the series source saw the
follower's output impedance against the gate capacitance of the loads, not the loop. The
injection moved to the follower gate, a gate driven by the high-impedance replica drain
(rd), and the bench reads the signed margin of each Vc point from its own raw file: 75.2° to
77.6° worst over the five corners, each near vcb = 0.7 V. At vcb = 0.45 V the loop gain stays
below 0 dB at tt and ss_cold, because the five load units at full gate drive cannot carry the
replica N1 current there, so the loads of every unit leave regulation below about 0.5 V.
The datasheet therefore gives a Vc operating range of 0.6 to 1.0 V, which holds every tuned
Vc (0.66 to 0.80 V with iref ±10%), and the bench holds both its ends.

4.9 Slow bias lines after the supply ramp
-----------------------------------------
biasring reads 1.60 mV of bl swing from 5 to 8 µs at ss_cold against 1 mV. The swing is the
tail of a settling, not a ring. The bn and bp lines carry the gates of sixteen sinks and
sixteen sources (about 25 pF each), driven by reference diodes of about 60 µS, so they
settle with a time constant near 0.4 µs, longer at ss_cold, and bl follows them (0.178 V at
4 µs, 0.163 V at 5 µs, 0.1615 V at 6 µs). With the L = 4 mirrors of note 1.24 the bp line
carries about four times that gate capacitance, and after the ramp it slews down from vdd on
the 11 µA of its diode branch: at tt bp reaches its final 0.51 V only near 10 µs and bl swings
by 619 mV between 5 and 8 µs (531 to 683 mV over the corners in the clean-clone run), while
the filter's own start-up row still settles within 6.1 µs. The row stays open. A larger
current in the bp branch, or a follower that drives each line from its reference diode,
would shorten the slew, at the cost of power (5.37 mW at tt against 5.5 mW) or a second pole
in that mirror.

4.10 Code sweep read from the transient fallback
------------------------------------------------
After the unit merge the code sweep at ff_cold read 5.92 MHz at code 12 between 5.65 MHz at
code 11 and 5.48 MHz at code 13, so code_monotonic read 0. The operating points of codes
other than 1 start from the nodesets of note 4.7 with the banks' switch nodes left out, and
at ff_cold two of them fell back to a transient, which left code 12 on another state. The
other fifteen codes fall monotonically. The row stays open until the bank nodes get guesses
that follow the code.

4.11 Vc search stopped at the low end of the common-mode range
--------------------------------------------------------------
The ac run at ss_hot with iref 10% low stepped from 0.63 V (4.90 MHz) to 0.58 V, where a node
common mode sat 47.8 mV off vcm with Newton converged, and stopped. The search now halves a
step whose common modes are off, down to 12.5 mV, before it fails, and tunes that run at
0.622 V with every node within 12.3 mV of vcm.

4.12 Start-up of the bias lines
-------------------------------
The bias lines of note 4.9 slewed on their own diode branches after the ramp, bn on iref alone
for about 6 µs and bp on 11 µA for about 10 µs, and then settled with the diodes' gm against
about 100 pF each, with time constants of 0.6 to 1.2 µs. The units' start also coupled 20 to
36 mV into bn through the sinks' gate-drain capacitance after bn had reached its level. The
bias block now has a start-up part. Copies of the stacked diode carry 10 µA of iref into the
reference from the start of the ramp, which doubles the gm of the bn line. A PMOS kick charges
bn until its diode carries 75% of its final current, and an NMOS kick pulls bp down until its
diode carries 80%, judged against a copy of iref so that bp settles during the ramp, while bn
is still being charged. Both kicks are off in operation (kn 0.03 to 0.04 V, kp 1.55 to 1.80 V
over the corners). The bp branch went from 11 to 22 µA and the follower sink of the replica
from 5 to 10 µA. Each of those two alone left 1.3 to 13 mV at some corner, and a bp kick of
0.5 µm left 3.4 mV at ss_cold. ``signoff sim signoff/yamgmc.toml biasring --corner CORNER``
reads 0.079 mV at tt, 0.368 mV at ss_cold, 0.091 mV at ss_hot, 0.112 mV at ff_cold and
0.095 mV at ff_hot. The filter's start-up at tt settles in 1.82 µs (startup bench), pm_bias
reads 75.3° at tt and ss_cold and 75.6° at ff_hot, and power at tt rose from 5.38 to 5.42 mW.

Two traps were met on the way. The 01v8 LVT model stops on a negative Pclm for W = 6 µm in two
or three fingers at L = 2 µm, so the copies use 2 µm fingers in multiples that the model
accepts (four and twelve). Plain ngspice without the kit's ngbehavior=hsa gave bl 7 mV lower
than signoff's runs with the same deck, so trial runs outside signoff use the same .spiceinit.

4.13 Bank switch nodes without guesses
--------------------------------------
The code sweep of note 4.10, rerun at ff_cold on commit "README run, CI time and CPU table
from the last clean-clone run", converged by Newton at codes 0 to 7 and failed its first
Newton solve at every code with bit 3 set. Codes 8, 9, 11, 13, 14 and 15 fell back to a
transient, code 10 took true gmin stepping, and code 12 took source stepping, which settled on
another state (5.916 MHz and 0.61 dB of ripple, between 5.649 MHz at code 11 and 5.477 MHz at
code 13). The run took 251 s. The cause is that the generator of note 4.7 left every node
inside the banks without a guess. A guess at the node's own level for every switch node,
whatever the code, was tried first in a scratch copy of the deck, and the first operating
point at code 1 then failed Newton too, because the to-vss plates of a set bit belong at 0 V.

design/nodeset.py now writes the 60 switch nodes of the three banks from their node's guess
and the code parameters of benches/code.sp. The plates of a p-n branch (a, b) sit at the
node, a to-vss plate (g, h) sits at the node when its bit is clear and at 0 V when it is set,
and the bit's inverter output (codeb) sits at vdd times the complement of the bit. The
generator checks each against the solved bank nodes at the chosen code, and they agree
within 0.1 mV at all five corners. The code sweep now sets each code with alterparam and
reset, so that the guesses follow it, and checks the node common modes of the operating
point that each AC run linearised (kept by the keepopinfo option). A code with a node 1, 2 or
3 common mode more than 40 mV off vcm, the limit of the Vc search, stops the run with an
error. A scratch copy with a 5 mV limit stopped at code 0 at tt, 11.5 mV off.

The table gives the sweep at each corner from the final deck. Every operating point
converged by Newton alone, and no log holds gmin stepping, source stepping or a transient.
At ff_cold codes 0 to 7 read exactly as before, the other codes with bit 3 set moved by
0.005% or less, and code 12 reads 5.560 MHz.

=========  ===================  ====================  =========  ====================
corner     code 0 edge (MHz)    code 15 edge (MHz)    monotonic  worst node cm (mV)
=========  ===================  ====================  =========  ====================
tt         5.294                4.082                 1          11.5
ss_cold    5.931                4.510                 1          11.1
ss_hot     4.174                3.181                 1          12.5
ff_cold    6.821                5.316                 1          10.4
ff_hot     4.786                3.744                 1          14.4
=========  ===================  ====================  =========  ====================

The other benches run at the chosen code, where the new guesses match the solution. The ac
bench at tt and ff_cold printed the same figures with the old and the new nodeset.inc (edge
4.987 and 5.006 MHz at Vc 0.7308 and 0.7839 V), and startup (5.59 µs), latch (1.41 µs) and
cmloop (56.6°) at tt read as in the last clean-clone run.

4.14 Code sweep slowed by a check operating point
-------------------------------------------------
The first cut of the check of note 4.13 ran an operating point of its own before each AC run,
which then solves its operating point again. Run side by side with the sweep of note 4.10 at
tt, it took 43.8 s of CPU against 33.8 s (user and system time of ``signoff sim``), 30% more.
Reading the common modes from the operating point that keepopinfo keeps with the AC run adds
no analysis. In a second pair of runs the final sweep took 32.9 s against 31.7 s for the old
one, 4% more. At ff_cold it took 26 s against 251 s (run folder times, as
design/cpu_table.py gives them).

4.15 Buffer loop bench on the transient fallback
------------------------------------------------
With the 53 µm units of note 2.10, the clean-clone CI run on the commit "cm_hold leaves the
pending list" noted that vcbiloop took an operating point from ngspice's transient fallback,
at vc = 0.4 V (shift -50 mV) at ss_cold and ff_cold. The bench had no guesses, and the
150 µm units had converged without them. Guesses for vcbi, fb and vcb from vc and the shift
alone still fell back, and so did guesses for every internal node of the buffer. With the
same three guesses and Newton's iteration limit raised from 100 to 1000 (itl1), every
operating point converges without the fallback, and ``signoff sim signoff/yamgmc.toml
vcbiloop --corner CORNER`` reads vcbi_follow 2.26, 0.62 and 0.75 mV and pm_vcbi 93.5, 92.4
and 92.7° at ss_cold, ff_cold and tt, against 2.30, 0.55 and 0.75 mV before.

4.16 Start-up detectors and operating points on the way to note 4.12
--------------------------------------------------------------------
Three failures were met while the start-up part of note 4.12 was designed, all in copies of
the biasring deck run in the run folder's ngspice mode unless said otherwise. A first bn
detector compared a copy of xmref against a 300 kOhm poly pull-up, so its threshold moved
with the resistor corner and the supply, and it was replaced by a comparison against a copy
of iref. With that copy's mirror at L = 2 and the detector device 2 µm wide, the kick stayed
partly on in operation (kn 0.43 to 0.76 V, bn 11 mV high at tt), because the mirror output
carried 1.52 µA against 1.23 µA by channel-length modulation and the narrow detector carried
less than its ratio. The mirror went to L = 4, the detector to 4 µm, and the trip to 75%, and
kn now sits at 0.03 to 0.04 V. After the start-up part was merged, the ac bench at ff_cold
fell back to a transient at every operating point and stopped with a node common mode off
vcm, because benches/nodeset.inc held no guesses for the new bias nodes. Rerunning
design/nodeset.py fixed it (``signoff sim signoff/yamgmc.toml ac --corner ff_cold``, edge
4.997 MHz by Newton alone).

4.17 Vc search on a second operating point at 1.71 V and -20 °C
---------------------------------------------------------------
At tt and ff with 1.71 V and -20 °C, which the nodesets were not fitted to, gmin and source
stepping put the operating points of the Vc search 103 mV off vcm, and every bench stopped.
A transient from the same guesses settles at vcm. The search now solves a point whose node
common modes are off vcm again with ngspice's transient operating point alone
(``optran 0 0 0 100n 10u 0``) and keeps that setting for the rest of the run, so that the
final analyses start from the same state. cmloop at tt, 1.71 V, -20 °C then tunes at
0.839 V, in 2.6 minutes against 13 s where Newton converges. In the clean-clone CI run both
crossings at 1.71 V and -20 °C take this path, which signoff notes as a transient fallback of
the cmloop bench, and their node common modes sit 6.8 to 9.8 mV below vcm, as at tt (6.9 to
9.7 mV), so the loops are read at the same DC state.

4.18 Noise and ripple read short of their bands
-----------------------------------------------
The noise bench swept 20 points a decade from 10 kHz, whose last point below 5 MHz is
4.47 MHz, so its integral left out the top 0.53 MHz of the band, where the input-referred
density is highest. The ripple measure took the gain at the grid points up to the ripple edge,
the last of which can lie 2.3% short of it where the gain falls about 1 dB/MHz. The noise
sweep now starts at 9.97635 kHz so that a point falls on 5.000 MHz, and the ripple includes the
gain interpolated at the edge. In the clean-clone CI run named in the README, noise reads 149.6
to 191.4 µVrms (171.2 at ff_hot in the earlier run), ripple 0.489 dB at ff_cold (0.397 before) and
ripple_incm_high 0.502 dB at ff_cold against 0.5 dB, which stands in signoff/pending and is not
yet mended. ripple_iref reads 0.514 and 0.510 dB at ff_cold as well as 0.552 dB at ss_hot.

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

5.2 Contacts off the grid in fingers of a third of a micron
-----------------------------------------------------------
The offset sizes gave the sinks 320 µm in 12 fingers and P1 640 µm in 48, so each finger was
26.67 or 13.33 µm wide. The contact rows that the script spreads along such a finger fall
off the manufacturing grid, and ``signoff run signoff/gm_core.toml --only drc`` failed
every item in KLayout and Magic (licon, mcon, li.5 and LU.2 among them). The sinks now have
16 fingers of 20 µm and P1 40 fingers of 16 µm, with the replica halves to match, and the
core passes DRC, LVS and its gm_5mhz row. It grew from 48708 to 122030 µm² with the offset
sizes of note 1.31.

5.3 Trim top in fingers of a third of a micron
----------------------------------------------
xmtop at 14 µm in 3 fingers of note 1.37 put 4.667 µm fingers in the CMFB row, and the
clean-clone CI run of that commit failed gm_core's DRC with 15 licon.2 items in KLayout and
Magic, in the same way as note 5.2. The working tree had been run through
``signoff run signoff/yamgmc.toml`` only, whose benches read the extraction and do not check
it. With 4 fingers of 3.5 µm ``signoff run signoff/gm_core.toml --only drc,lvs`` passed,
and the cmloop bench read node 2 at 51.7° at ff, 1.71 V, 85 °C as before. Those cells were
left out (note 1.37) and then taken again with the full low clamp (note 1.38), so xmtop is
14 µm in 4 fingers of 3.5 µm.

6. Model
========

The model of one transconductor is the Verilog-A module gm_unit (model/gm_unit.va), built by
OpenVAF into build/model/ (``make model``). The ``model`` bench
(``signoff sim signoff/yamgmc.toml model --corner CORNER``) runs the transistor filter's own
Vc search and .ac, simulates block benches of the extracted gm_core with the bias block at the
Vc found, fits the parameters (yamgmc/fit.py), and then simulates the model filter at that Vc
with no retune. The model top is cells/yamgmc.spice with every gm_core replaced by gm_unit,
the same MIMs, banks and code, and the bias block and Vc buffer taken out, so the units' vcb
is the vc pin. A second Vc search on the model gives vc_retune_mv, and a 40 µs two-tone record
on the model gives sfdr_db.

The parameters and the block bench that gives each are listed below. Every admittance is per
side, read at 5 MHz with the inputs at vcm, at the tuned Vc unless a range is given.

.. list-table::
   :header-rows: 1
   :widths: 18 44 38

   * - Parameter
     - Meaning
     - Block bench
   * - vc0, gm0 to gm4
     - gm per half at 5 MHz, a quartic in u = vcb - vc0 - kcm (vicm - vcm)
     - gm_core outputs shorted, vcb from Vc - 0.15 V to Vc + 0.15 V in 25 mV steps
   * - kcm
     - share of an input common-mode shift that acts on gm as a vcb shift
     - input common mode at vcm and vcm ± 10 mV
   * - ocm0, acm
     - output common mode against vcm, and its slope on the input common mode
     - the same runs, outputs shorted, CMFB closed
   * - g3, vos
     - third-order term of the side current (gm v + g3 v³)/2 with v = vd - vos
     - DC sweep of ±0.3 V differential, odd terms of a quintic fit
   * - ocm2
     - output common-mode shift per square volt of differential input
     - the same sweep, quartic fit within ±0.15 V
   * - tlag, tlead
     - phase of gm at 5 MHz against 100 kHz, an all-pass for a lag and a zero for a lead
     - outputs shorted
   * - go, cout
     - output conductance and capacitance
     - outputs driven p to n, inputs at vcm
   * - gin, cin
     - input conductance and capacitance
     - inputs driven, outputs shorted

The figures below come from ``signoff sim signoff/yamgmc.toml model --corner CORNER`` at each
corner, run on 2026-12-23 with the cells of this revision. The edges are -3 dB edges of the
.ac runs, the model's at the transistors' Vc with no retune. vc_retune_mv is read to the
1.6 mV step of the shared Vc search. CPU is the bench's ngspice time.

.. list-table::
   :header-rows: 1
   :widths: 12 12 14 14 14 14 10 10 10

   * - Corner
     - Vc (V)
     - Edge, transistors (MHz)
     - Edge, model (MHz)
     - edge_error_pct
     - vc_retune_mv
     - sfdr_db
     - IM3, model (dBc)
     - CPU (s)
   * - tt
     - 0.7355
     - 4.990
     - 5.012
     - 0.45
     - 0
     - 43.7
     - -48.0
     - 200
   * - ss_cold
     - 0.7605
     - 4.989
     - 5.017
     - 0.56
     - 1.6
     - 42.8
     - -46.5
     - 299
   * - ss_hot
     - 0.6605
     - 5.007
     - 5.023
     - 0.32
     - 1.6
     - 48.1
     - -55.2
     - 302
   * - ff_cold
     - 0.7870
     - 5.018
     - 5.041
     - 0.46
     - 1.6
     - 38.8
     - -41.8
     - 253
   * - ff_hot
     - 0.7089
     - 4.996
     - 5.018
     - 0.44
     - 1.6
     - 44.4
     - -48.8
     - 165

The edge row (2% at most) is met at every corner. The stretch row on the model's SFDR
(50 dB at least) is missed at every corner. For comparison, ``signoff sim
signoff/yamgmc.toml twotone --corner tt`` on the transistors gave an IM3 of -48.0 dBc and an
SFDR of 42.9 dB. With the planted fault of note 6.4 the bench read an edge error of 6.28%
(tt), 6.26% (ss_cold), 5.50% (ss_hot), 7.37% (ff_cold) and 6.43% (ff_hot).

6.1 Model edge 3.1% high with the outputs at vcm
------------------------------------------------
The first model held each output common mode exactly at vcm and took gm from a sweep with the
inputs at vcm. At tt its edge at the transistors' Vc was 5.14 MHz against 4.99 MHz (3.1%).
The transistor nodes sit 7 to 10 mV below vcm, which is the CMFB's own error, and the
composite unit's gm follows its input common mode by about Keq (400 µS/V), so every unit
in the filter ran 2 to 4% below the block bench. The block bench now also runs the inputs at
vcm ± 10 mV. The model's gm acts on the composite drive (kcm = 0.93 at tt), and each output
common mode is held at vcm + ocm0 + acm (vicm - vcm) (ocm0 = -13.4 mV, acm = -0.68 at tt).
The model nodes then sit within 0.2 mV of the transistor nodes at tt, and the edge error is
0.45%.

6.2 Block bench off by 0.7% outside signoff
-------------------------------------------
The fit was first tried in a bare ngspice run, which gave gm 0.7% above the same deck run by
signoff. signoff's .spiceinit sets ngbehavior=hsa, which changes how the kit's models are
read. Every run of the bench now goes through signoff, whose init its ngspice calls inherit.

6.3 Model transient stopped at its first step
---------------------------------------------
The first gm_unit took its phase lead as tlead·ddt(V(lag)) in an expression that fed the
cubic. The model filter's transient then stopped at 20 ps with a timestep too small on vss,
at ss_hot and at tt with reltol=1e-4, although a single unit ran. The lead now sits in the
node equation of the phase section, so no ddt() stands outside a contribution, and the
two-tone record runs at reltol=1e-4 as the transistor twotone deck does.

6.4 Planted fault stopped the transistor search
-----------------------------------------------
The first planted fault for model_edge narrowed the second folded source of the Vc buffer,
which holds vcb about 19 mV above vc. At tt the model bench read an edge error of 7.16%, but
at ff_hot the transistor filter's Vc search stopped at vc = 0.68 V with a node common mode
100 mV off vcm, the second DC solution of note 2.5, so the fault gave no figure there. The
fault now narrows the first folded source, whose offset of about -18 mV moves vcb the other
way, and the search finds its Vc at ff_hot (edge error 6.43%) and ff_cold (7.37%). Whether
the clean filter stops the same way at a vcb near 0.70 V was not run.

6.5 Model IM3 16 dB below the transistors
-----------------------------------------
With only the cubic term g3, the model filter gave an IM3 of -64.2 dBc and an SFDR of 55.9 dB
at tt, against -48.0 dBc and 42.9 dB from the transistor twotone bench. The unit's output
common mode falls with the square of its differential input (-0.26 V/V² at tt, 1 mV at
60 mV), and the next units' gm follows their input common mode through kcm, so the common
mode at the difference and sum frequencies mixes with the signal into third-order products
that an odd cubic cannot give. The model now holds its output common mode at
vcm + ocm0 + acm (vicm - vcm) + ocm2 vd², with ocm2 from the same DC sweep, and gives
-48.0 dBc and 43.7 dB at tt. The model therefore misses the 50 dB SFDR stretch row, as the
transistors miss the -50 dBc IM3 stretch row.

6.6 Model top after the filter's nodesets and vcbufi
----------------------------------------------------
Once testbench.inc took the nodesets of note 4.7 and the input units moved to vcbi, the
model bench stopped twice at tt. Its model top rejected the two input units as off the vcb
line, and ngspice then stopped on the nodesets of nodes inside the units, which the model top
does not have. The input units of the model take vc, which equals vcbi while the input common
mode sits at vcm as in every model run, and the model testbench puts the six ladder nodes at
vcm in place of the include of the nodesets. The bench then reads 0.34% at tt.

7. Code register
================

The capacitor code is held in code_reg (rtl/code_reg.sv), a 4-bit register that is loaded
over a three-wire serial interface and drives code3 to code0 of the filter. A word is shifted
in MSB first on each rising edge of sclk while load is low, and a rising edge with load high
copies the shift register to the code. The host changes sdi and load on the falling edge of
sclk, which runs at 10 MHz at most. An asynchronous reset (rst_n low) sets the code to the one
that the code search chose at tt (code 1, benches/code.sp) and clears the shift register. The
ports are listed below.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - sclk
     - input
     - serial clock, 10 MHz
   * - rst_n
     - input
     - asynchronous reset, active low, to code 1
   * - sdi
     - input
     - serial data, MSB first
   * - load
     - input
     - strobe, high at a rising edge of sclk to copy the word to the code
   * - code[3:0]
     - output
     - capacitor code to code3 to code0

Note that the shift register moves on every rising edge with load low, so the host must stop
sclk after a load or send a whole word before the next one (note 7.4).

7.1 Logic bench
---------------
The rtl bench (``python3 rtl/bench.py``, ``make rtl``) compiles two testbenches with Icarus 13
and counts their failures. code_reg_tb loads every code from 0 to 15 and back to 0, and checks
that the code holds while the next word is shifted, that it equals the word after the strobe,
and that the behavioural banks of nodes 1, 2 and 3 give their node total times
0.85 + 0.02·code, with each step equal to 2% of the total times the code step.
code_reg_reset_tb asserts reset with every input unknown and no clock, runs the clock under
reset, releases reset with the strobe high and low, and resets between edges after a load.
Any unknown output after the first reset is a failure. The expected reset code is read from
benches/code.sp and the node totals from cells/yamgmc.spice. A compile error, a simulator
crash or a missing result line exits non-zero. ``signoff sim signoff/yamgmc.toml rtl --corner
tt`` of 2026-12-23 gave the figures below.

.. list-table::
   :header-rows: 1

   * - Testbench
     - Checks
     - Failures
   * - code_reg_tb
     - 373
     - 0
   * - code_reg_reset_tb
     - 54
     - 0

The planted fault tests/faults/code_reg_stale_reset.patch resets the register to code 7, the
code of the earlier code search (note 3.10). Applied by hand with ``patch -p1`` to a copy of
the branch, the same command gave 16 failures (1 in code_reg_tb and 15 in the reset test),
and the logic_bench row missed. signoff's own faults check was not run on it.

7.2 Flow
--------
rtl/flow.sh runs the kit's stock OpenROAD-flow-scripts (``make finish`` and ``make drc``) on
sky130hd with rtl/flow/config.mk and rtl/flow/constraint.sdc, in build/flow of the project.
The flow repairs against two corners, slow (sky130_fd_sc_hd__ss_100C_1v60) and fast
(sky130_fd_sc_hd__ff_n40C_1v95), with a hold margin of 0.2 ns and a setup margin of 0.5 ns.
The SDC sets a 100 ns clock with 0.5 ns of uncertainty, input delays of 0 to 20 ns after the
falling edge, output delays of 0 to 20 ns, a 50 fF load on each code output and 5% derates,
early and late, on cells and nets. The core is fixed at 40 by 40 µm. rtl/flow/report.tcl then
reads the routed database and its SPEF with the slow, fast and also the cold slow view
(sky130_fd_sc_hd__ss_n40C_1v60), because at 1.60 V the cold view can be the slower one. It
counts the router's violations, the antenna violations of check_antennas and the items of the
flow's KLayout DRC. Last, both testbenches are run on the routed netlist with the kit's
functional cell models and unit delays, and a failure there stops the bench. The flow's
``make lvs`` fails as installed and is not run, so the routed block has no LVS.
``signoff sim signoff/yamgmc.toml flow --corner tt`` of 2026-12-23 ran in 69 s and gave the
figures below.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow
     - slow cold
     - fast
     - Unit
   * - setup slack
     - 26.81
     - 26.33
     - 28.64
     - ns
   * - hold slack
     - 1.419
     - 1.492
     - 0.186
     - ns

The same run counted 0 routing, 0 antenna and 0 KLayout DRC violations, 0 slew, capacitance
and fanout violations in the flow's final report, and 0 failures of the testbenches on the
routed netlist. The block holds 7 dfrtp_1, 1 dfstp_1 and 8 mux2_4 after synthesis. The worst
hold path runs from a code register to its output port at the fast corner, through the
clkdlybuf4s15_1 that the flow placed on that port.

7.3 Register read too early on the routed netlist
-------------------------------------------------
The first testbenches read the code 1 ns after a clock or reset edge. On the routed netlist
with unit delays the reset test gave 3 failures, because the two clock buffers, the register
and the output buffer take 4 ns. Both testbenches now read 10 ns after an edge, which changes
nothing on the RTL.

7.4 A second strobe one clock later loads a shifted word
--------------------------------------------------------
The first code_reg_tb strobed a second time one clock after the first load and read a code
moved by one bit, 28 failures in all. The register shifts on every rising edge with load low,
so that clock shifted sdi into the word. This is the interface as designed, and the testbench
now holds load over two edges to test a repeated load. A host must not pause load for a
clock between strobes.

7.5 Electrical counts crashed openroad
--------------------------------------
sta::max_slew_violation_count in the report session, with three corners loaded, stopped
openroad with a stack trace. The report now reads the slew, capacitance and fanout counts from
the flow's own final report, 6_finish.rpt, and fails if a count is missing.

8. Datasheet
============

8.1 Node common mode off vcm at the low end of the Vc range
-----------------------------------------------------------
The edge sweep of the datasheet (``signoff sim design/curves.toml gm_vc edge_vc --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot``, extracted core, code 1) checks the node common modes
against vcm at every point, as the Vc search does. Inside the Vc operating range of 0.6 to
1.0 V the worst node sat 106 mV off vcm at 0.60 V at tt, 260 and 96 mV off at 0.60 and
0.65 V at ss_cold, and 106 and 95 mV off at 0.60 and 0.65 V at ff_cold. From 0.4 to 0.55 V
every corner was 116 to 966 mV off, and ff_cold and ff_hot were 90 to 103 mV off from 1.05 V
up. The unit alone (gm_vc) keeps a monotonic gm from 0.6 to 1.0 V at every corner, and at
ff_cold its gm peaks near 0.5 V. The sweep takes each operating point from the nodeset guesses
of benches/nodeset.inc, which hold the tuned corner solutions, so these points may be the
second DC solution of the ladder rather than its settled state. No transient was run to tell
the two apart. Every tuned Vc lies above the points found, so no row is read there, and the
datasheet marks them on the edge curve and states the range over which the edge was read at
vcm.

8.2 Ripple and offset in the datasheet runs
-------------------------------------------
The runs behind the datasheet met every row they hold except these, which the pending list
already carries. ``signoff sim signoff/yamgmc.toml ac noise --corner ss_hot,ff_cold`` gave a
ripple of 0.550 dB at ff_cold, and 0.555 and 0.547 dB with the input common mode 50 mV high
and low, against 0.5 dB, with vcbufi connected (0.268 to 0.284 dB at ss_hot). ``signoff sim
signoff/yamgmc.toml ac tone twotone noise offset --corner tt --samples 6`` gave an offset sigma
of 5.50 mV over its 6 samples, against 3 mV, with samples from -5.10 to 8.63 mV. No fix was
tried for either, because the datasheet work changes no cell.

9. Linearity
============

9.1 In-band sum products and harmonics over the limit at ff_cold
----------------------------------------------------------------
The im3_sum row reads the largest in-band third-order product, which is 2f1-f2, 2f2-f1,
2f1+f2, f1+2f2, 3f1 or 3f2 for tones at 1.0 and 1.2 MHz (0.8 to 3.6 MHz). The table gives
the twotone bench with the offset-sized unit (``signoff sim signoff/yamgmc.toml twotone
--corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2``, extracted core). Every figure is in dBc
against the smaller fundamental.

=========  ======  ======  =======  =======  =======  =======  ======  ======  ========
corner     vc (V)  im3     2f1-f2   2f2-f1   2f1+f2   f1+2f2   3f1     3f2     even
=========  ======  ======  =======  =======  =======  =======  ======  ======  ========
tt         0.745   -49.5   -51.3    -49.5    -44.2    -43.8    -53.9   -52.7   -83.3
ss_cold    0.767   -47.6   -49.5    -47.6    -42.9    -42.5    -52.6   -51.4   -82.8
ss_hot     0.650   -55.7   -59.0    -55.7    -48.4    -47.7    -58.1   -56.1   -87.6
ff_cold    0.804   -43.7   -44.6    -43.7    -40.1    -39.9    -49.6   -48.7   -81.5
ff_hot     0.717   -50.9   -52.4    -50.9    -45.6    -45.3    -55.2   -54.3   -83.1
=========  ======  ======  =======  =======  =======  =======  ======  ======  ========

The sum products lie 4 to 8 dB above the difference products at every corner and set the
row, and the harmonics lie 8 to 9 dB below the sum products. At ff_cold f1+2f2 reads
-39.87 dBc against -40 dBc, so the im3_sum row fails there. The im3 row holds at every
corner, and its -50 dBc stretch is missed at tt, ss_cold and ff_cold.

9.2 Even-order products
-----------------------
With no mismatch the differential output held even-order products of -50 to -63 dBc before
the channel tracks and spines of the drawn core were mirrored. The runs of note 9.1 read
-81.5 to -87.6 dBc (f1+f2 the largest at every corner) against the -60 dBc of the
even_order row, while the node common modes still carry 1 to 3 mV at f2-f1, 2f1, f1+f2 and
2f2. design/twotone_probe.py reruns a finished twotone deck at its tuned Vc with parts of
the filter changed. At ff_cold the schematic core gives -124 dBc at the output against
-81.1 dBc for the extracted core with the same top level and vcbufi, so the remaining
conversion is the drawn core's own asymmetry. The largest differences that remain between the two halves of
the extraction are the capacitance of za and zb (660 and 564 fF in all), xa and xb (204
and 195 fF) and outp and outn (216 and 229 fF). No change was made, since the row holds
by more than 20 dB.

9.3 Node common mode at 2f modulates the unit gm
------------------------------------------------
The third-order products at ff_cold come from no single unit and from no single device.
design/twotone_probe.py was run on the ff_cold deck of note 9.1 at its tuned Vc of
0.804 V (``build/venv/bin/python design/twotone_probe.py build/FOLDER/spec/twotone/ff_cold
--variant VARIANT``). Each variant below changes one thing, and the table gives the products
at the output in dBc, where im3 is the larger difference product and im3_sum the largest of
the six. An ideal unit (a linear transconductance of 130 µS with the unit's pin
capacitances and a node gain of 30) and the held common mode are diagnostic only.

=====================================  ======  =======  =======  =======
variant                                im3     im3_sum  even     tone (mV)
=====================================  ======  =======  =======  =======
base (extracted core)                  -43.4   -39.9    -81.1    97.3
schematic core                         -44.0   -41.2    -124.0   97.6
vcbi held by 1 µF                      -43.4   -39.9    -85.6    97.3
ideal Gin (both input units)           -41.3   -39.8    -69.5    102.6
ideal Gs                               -49.3   -41.0    -79.4    90.2
ideal Gl                               -45.3   -39.8    -77.8    91.9
ideal G12                              -39.1   -39.1    -69.9    102.5
ideal G21                              -49.9   -44.4    -80.2    91.2
ideal G23                              -39.8   -36.9    -74.8    101.5
ideal G32                              -48.6   -40.5    -81.2    90.4
common mode held at node 1             -43.6   -40.7    -83.0    97.4
common mode held at node 2             -42.4   -39.9    -82.4    98.1
common mode held at node 3             -47.4   -38.3    -79.0    93.4
common mode held at nodes 1, 2 and 3   -61.4   -55.3    -84.0    93.7
=====================================  ======  =======  =======  =======

No single ideal unit moves im3_sum by more than 4.5 dB, and the products of the units partly
cancel, so that some ideal units make the output worse. The degenerated half pairs of vcbufi
see the tones but put only 0.02 mV of even-order products on vcbi, and holding vcbi
changes nothing, so vcbi does not carry the tones at 2f into the input units here. A pure common-mode conductance of 10 mS on each side of every node
(controlled by the node's own mid-point against vcm, returned to vss) takes im3_sum from
-39.9 to -55.3 dBc and im3 from -43.4 to -61.4 dBc. The mechanism is therefore the
common mode of the nodes. Each half of a unit draws a square-law current, so every node
carries 1 to 3 mV of common mode at f2-f1, 2f1, f1+f2 and 2f2 (node 1 2.7 mV at 0.2 MHz
and 3.0 mV at 2.2 MHz). The units that read the node see it as an input common mode, and
the composite's gm, Keq(Vcm - Vc - VTeq), follows it, so the differential gm is modulated at
2f and mixes with the tones into f ± 2f. Note 2.4 gives the scale of the gain: 50 mV of
input common mode moved the gain by 3.2 dB at ff_cold. The sum products lie above the
difference products because the ladder's response from an inner node to the output rises
towards the edge. Holding only one node does not help, because the products of the three
nodes partly cancel.

The extracted core gives 1.3 dB more than the schematic core. Dropping the extracted
capacitance of one group of gm_core nets at a time (variant drop_caps) gives -40.5 dBc
for the CMFB nets (cm, sd, sb, tail, tc and tg), -40.6 dBc for outp and outn, -40.2 dBc
for the gates and inputs, -40.1 dBc for the clamp nets, -39.9 dBc for the trim line, the
cascode sources and xa to yb, and -39.5 dBc for za and zb. No one group holds the 1.3 dB.

The common mode at 2f is set by the CM transconductance of the CMFBs on each node, so
the attempts below raise it. They were run on the schematic core through the probe's
replace variant (``build/venv/bin/python design/twotone_probe.py
build/FOLDER/spec/twotone/CORNER --variant 'schematic+replace:OLD=>NEW'`` with the device
lines named in each note), since a change inside gm_core needs the layout, and every figure
is at the tuned Vc of the base run of note 9.1 at ff_cold and tt.

9.4 Trim amplifier mirror raised from three to six
--------------------------------------------------
xmcp in the CMFB returns six times the current of xmsd in place of three (w 24 µm, nf 6),
which doubles the CM transconductance per output. On the schematic core im3_sum goes from
-41.2 to -44.1 dBc at ff_cold and from -45.0 to -46.5 dBc at tt, and im3 from -44.0 to -48.1
and from -50.1 to -53.0 dBc (even -125.7 and -120.4 dBc).
With the same change drawn (layout/gm_core.py and cells/cmfb.spice, ``make extract``) the
filter failed at ff_cold (``signoff sim signoff/yamgmc.toml twotone cmloop --corner ff_cold
-j 2``): the cmloop bench read 0.4°, 13.1° and 27.2° at nodes 1, 2 and 3 against 50°, and
the twotone record read -18.4 dBc of im3_sum and -23.7 dBc of even-order products, a
common-mode oscillation. Note 1.12 cut this mirror from four to three for the same margin,
so the change was taken out.

9.5 Trim loads doubled
----------------------
The trim loads xmtrma and xmtrmb were doubled to 8/2 µm with the CMFB's trim diode kept at
4/2 µm, which doubles the CM transconductance at the output instead of in the amplifier.
On the schematic core im3_sum goes to -44.5 dBc at ff_cold and -47.1 dBc at tt, and im3 to
-48.3 and -53.7 dBc (even -128.5 and -122.5 dBc), but the passband tone falls by 0.2 to
0.3 dB, since the larger trim device lowers the output resistance. The trim line carries
twice the gate capacitance, and it is the same loop gain that note 9.4 doubled, so this was
not drawn.

9.6 Both together
-----------------
Both changes of notes 9.4 and 9.5 on the schematic core gave -38.7 dBc of im3_sum and
-53.7 dBc of even-order products at ff_cold, where a symmetric schematic has none, and
-45.4 and -105.2 dBc at tt. Four times the CM transconductance sets the common mode
oscillating, so more CMFB gain alone cannot reach the -50 dBc stretch.

9.7 CMFB tracks kept apart
--------------------------
In the drawn core the CMFB mirror node sd ran beside sb (34 fF) and tg (19 fF), and tg
beside trim (32 fF), because shared channel tracks and spines were placed in alphabetical
order. A track order that puts sd between clamp and cascode nets removed those three
couplings (sd now sees 22 fF to vdd and 15 fF to qa), but the twotone bench at ff_cold
read -39.84 dBc of im3_sum against -39.87 dBc, so the order was not kept.

9.8 Node common mode fed to the P1 gates
----------------------------------------
The units that read a node took their P1 gates from a vcbufi of their own that follows the
node's common mode (vcb1 for Gs and G12 from node 1, vcb2 for G21 and G23 from the lag
side of node 2, vcb3 for Gl and G32 from node 3), as vcbufi already does for the input
units, so that their gm no longer follows the node common mode. The twotone bench with these
three buffers in cells/yamgmc.spice (``signoff sim signoff/yamgmc.toml twotone --corner
ff_cold,tt -j 2``, extracted core) gave the figures below, against those of note 9.1.

=========  ======  =======  =======  =======  ======
corner     vc (V)  im3      im3_sum  even     3f2
=========  ======  =======  =======  =======  ======
ff_cold    0.812   -49.2    -40.6    -82.7    -49.4
tt         0.753   -53.2    -44.7    -83.5    -53.6
=========  ======  =======  =======  =======  ======

The difference products fall by 4 to 6 dB, since the buffers follow the common mode at
0.2 MHz, but the sum products fall by only 0.7 to 0.9 dB, since vcbufi cannot follow it at
2.0 to 2.4 MHz. The three buffers draw about 0.12 mA more from the supply at ff_cold (operating
point of the twotone run, 2.727 against 2.602 mA). The new nodes have no operating-point
guesses in benches/nodeset.inc, so every operating point of the Vc search fell back to
source stepping and each run took about 25 CPU minutes. At tt (``signoff sim
signoff/yamgmc.toml power ac --corner tt -j 2``) the power bench read 5.27 mW against
4.95 mW without the buffers (``signoff sim signoff/yamgmc.toml power --corner tt``), and
the ac bench an edge of 5.000 MHz at vc = 0.753 V,
37.1 dB of stopband and 0.34 dB of ripple (0.32 and 0.38 dB with the input common mode
50 mV high and low). The change was not kept, because it spends the power aim for 0.7 dB
of im3_sum, and the noise, cmloop and startup benches and the other corners were not run
on it.

9.9 Node 2 common-mode margin at ff_cold
----------------------------------------
The cmloop bench, which opens the trim lines of the schematic core, read 49.8° at node 2 at
ff_cold against 50° (``signoff sim signoff/yamgmc.toml twotone cmloop --corner ff_cold -j 2``,
nodes 1 and 3 at 62.1° and 81.5°, crossovers of 10 to 17 MHz) with the cells of the
offset-sized unit and no change of this section in the schematic. Note 1.30 read 54.1° there
before the resize. No fix was tried.
