.. ----------------------------------------------------------------------------
.. design_review.rst  findings against the plan and their cover
.. ----------------------------------------------------------------------------

=====================
yamgmc design review
=====================

1. Findings
===========

The plan was read against the specification by reviewers with no part in it, who worked
concrete cases by hand at the worst corner with real loads. Each finding is listed below
with its failing case, its severity, the fix taken into the design and the test or run that
covers it. Findings R9 and R10 came from a second reading of the revised plan.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The unit gm left out the N2/P2 diode path, so gm reached only 115 µS at tt and
       the edge stopped near 4.2 MHz, with edge(Vc) not monotonic in the search range.
     - serious
     - Sized with the series gm of all four devices, IB = 110 µA, IB/I1 of 2.7 or more,
       weak-inversion diodes and a unit gm of 130 µS.
     - tcell_gm bench (gm against the series formula), ac bench (fails when Vc cannot
       bracket the edge).
   * - R2
     - With no tail, each unit inverts common mode with its full gm, so both gyrators are
       positive common-mode loops with a right-half-plane pole near 3.7 MHz that only a
       transient shows.
     - serious
     - Capacitor across each Rcm, node capacitance drawn per side to vss (4, 3 and 1 pF),
       a CMFB of about 400 µS per output in every unit, loads set by a replica and
       trimmed by only about ±30%.
     - cmloop bench on nodes 1, 2 and 3, common-mode step in the startup bench.
   * - R3
     - Breaking one of the four CMFB loops of node 1 leaves three closed, so the return
       ratio never crosses unity and nodes 2 and 3 were never measured.
     - serious
     - Every CMFB loop of a node is broken together on its trim line with one common
       injection, for each node, and the worst margin is reported.
     - cmloop bench.
   * - R4
     - The noise budget left out the sink and source devices, which bring the filter to
       160 to 205 µVrms at the fast corners before flicker.
     - serious
     - Unit budget of 42 nV/√Hz with the IB devices in it, sink and source sized for
       flicker at the lowest gm/ID that the headroom allows.
     - noise bench at every corner.
   * - R5
     - A unit offset of 1.8 mV needs P1 gates that load vcb with 60 pF against a 10 pF
       budget, and a 30-sample sigma spreads by 13%.
     - serious
     - Unit offset budget of 1.5 mV, regular-threshold IB devices and loads, vcb load
       budget of 60 pF with the Vc buffer sized for it. P1 came out at 120/1 µm for
       phase, so the real load is 7.3 pF (vcloop), and vcfollow keeps the 60 pF case.
     - offset bench with 30 samples, vcloop bench with the full vcb load.
   * - R6
     - Capacitance at z and x leads the unit by about 5° at 5 MHz, which droops the
       retuned passband by 1.7 dB.
     - serious
     - Wide P1 so that 1/gmP1 is a small part of 1/gm, and a phase budget of 1.5°.
     - tcell_gm bench (phase at 5 MHz), ac bench (stopband and ripple rows).
   * - R7
     - The headroom margins were static, while the two tones move x by up to 63 mV
       against a 60 mV margin at ss_hot.
     - moderate
     - Margins held at the two-tone peak with 20 mV required in simulation.
     - headroom bench at vcm ± 105 mV, twotone bench at every corner.
   * - R8
     - A model that also retunes Vc to 5 MHz agrees with the transistors whatever its
       gm(Vc), so the model row could not fail.
     - moderate
     - The model runs at the transistors' tuned Vc with no retune.
     - The model bench, which is not built yet (listed in signoff/pending).
   * - R9
     - The ladder's common mode can latch with node 2 at vdd and nodes 1 and 3 low, a
       state that a +0.3 V input common-mode pulse can enter and that the ±30% trim cannot
       leave.
     - serious
     - Common-mode clamps in each unit that act beyond about 0.1 V from vcm.
     - startup bench (common-mode pulse, and a second filter started in the latched
       state), project row latch.
   * - R10
     - Section 2 already allows 0.8 dB of ripple at gm·Rout = 30, and a 6° unit lead from
       the vcb load brings it to 1.7 dB while every locked row still passes.
     - serious
     - P1 sized for phase as well as offset (120/1 µm), a lag resistor in series with
       each N1 gate, and ripple measured up to the ripple edge.
     - ac bench, project row ripple (0.5 dB at every corner).
