.. ----------------------------------------------------------------------------
.. notes.rst  design failures met on the way, with cause and fix
.. ----------------------------------------------------------------------------

=====================
yamgmc design notes
=====================

Each note records a design failure that simulation showed, its cause and the fix taken.
The runs named are ``signoff sim signoff/yamgmc.toml BENCH --corner CORNER`` unless a note
says otherwise.

1. Vc buffer
============

1.1 The vcb load was half the budget
------------------------------------
Sixteen P1 devices of 360/2 µm loaded vcb with only 32 pF, not the 60 pF of the budget,
because a wide P1 at 20 µA sits in weak inversion, where Cgg is well below Cox·W·L. The
vcloop bench now prints the load it drives (load_pf, from the AC current into the load at
100 kHz), and its load is sized by that figure rather than by area.

1.2 Settling was lost under mismatch
------------------------------------
The vcfollow settling measure found no settling in 4 of 10 mismatch samples, because a
buffer offset above 1 mV keeps the difference between vcb and vc above the 1 mV tolerance.
Settling is now measured against the final vcb of each step.

1.3 The native pair lies outside the gm/ID tables
-------------------------------------------------
The nfet_03v3_nvt input pair runs at VGS of about −0.05 to 0.15 V, and the gm/ID sweep
starts at VGS = 0. design/size_vcbuf.py sizes the pair density from the table peak and
takes its gm/ID of 22 from the operating point at tt.

2. Capacitor bank and ladder
============================

2.1 Node capacitors twice too large
-----------------------------------
The first ladder script sized each node MIM for the whole per-side capacitance. A MIM drawn
from p to n counts twice per side, so every MIM came out twice too large and the edge fell
near 2.5 MHz. The script now halves what the cells leave of the per-side value.

2.2 Binary steps lost at the capacitor corners
----------------------------------------------
With one rectangle per bit, the kit's edge correction dw moves with the corner and the steps
spread from 1.90 to 2.09%. Each bit is now made of 2\ :sup:`k` unit squares, which keeps the
steps within 1.95 to 2.06% at every corner (capbank bench).

2.3 Switch corner below 200 MHz at ss_cold
------------------------------------------
The first transmission gates gave a branch corner of 169 MHz at ss_cold, below the
1/(2π·200 MHz) bound on Ron·C. Every gate was widened twice, to 398 MHz at ss_cold.

2.4 Unit phase lead and passband ripple
---------------------------------------
A phase lead in the units makes the simulated inductor lossy, with a series loss that grows
as f². In design/ladder.py no choice of C1, C3, CL, C2 and gm brings the ripple back: 0.86 dB
at best for a 1.5° lead and 2.2 dB for 6°, against 0.5 dB. A small RC lag on node 2, feeding
the inputs of G21 and G23, recovers it in the script (0.52 dB with 7 kΩ and 0.25 pF per side
for the 1.5° lead).
