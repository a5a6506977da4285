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
covers it. Findings R9 and R10 came from a second reading of the revised plan, and R11 to R24
from a reading of the first transistor-level filter and of the plan for the layout and model.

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
   * - R11
     - The tuning sat at the bottom of its range (Vc 0.44 to 0.58 V) at code 0, the end of
       the bank, and with iref 10% low at ss_hot the edge reached only 4.77 MHz at 0.4 V.
       The bank switched ±3.5%, ±2.7% and ±10% of nodes 1, 2 and 3, and its node-2 LSB
       was 0.68 µm wide.
     - serious
     - P1 at 360/1 µm and P2 at 400/0.5 µm put 130 µS near Vc = 0.73 V at tt with
       1.3 times the needed gm left at 0.4 V at ss_hot with iref 10% low. Each bank
       switches 2% of its node's whole per-side capacitance a step, common-mode part
       included, with every MIM at least 1 µm wide, and the code is chosen inside the bank.
     - codesweep bench (edge per code at fixed Vc), code search run named in
       benches/code.sp, project row tuning_iref (iref ±10% at ss_hot and ff_cold).
   * - R12
     - With the input common mode 50 mV high the DC gain was +3.2 dB and the ripple
       1.47 dB at ff_cold, because the input units' gm follows their input common mode.
     - serious
     - vcbufi drives vc plus the input common mode less vcm onto the input units' P1
       gates. It was first left out because no operating point converged without the
       transient fallback with it, and is connected since the corner nodesets of R13.
       Function and ripple hold at both ends at every corner.
     - ac and tone decks rerun at vcm ± 50 mV at their own tuned Vc, project rows
       ripple_incm_high, ripple_incm_low, function_incm_high, function_incm_low.
   * - R13
     - At ss_hot the ac bench linearised a second DC state (node 2 at 0.984 V), which
       its ±0.1 V output check let through.
     - serious
     - Every point of the Vc search and the tuned point check the common modes of nodes
       1, 2 and 3 against vcm within 40 mV before any figure is read, in every filter
       deck, and the cmloop deck checks its own filter the same way. The code sweep checks
       every code in the operating point of its AC run. Every operating point starts from
       nodesets of every named node, piecewise linear in vdd through the five corner
       solutions, with the bank switch nodes set by the code (design/nodeset.py), and
       converges by Newton alone.
     - benches/vcsearch.inc, included by every filter deck (test_decks), benches/nodeset.inc
       with tests that every guessed node exists and that the switch nodes follow the code,
       and the notes that signoff prints on any transient operating point (only codesweep
       in the last clean-clone run, before the switch-node guesses).
   * - R14, R22
     - A held +0.3 V input common-mode pulse made the node common modes swing from 0.45 to
       1.3 V at 3.5 MHz with the clamps engaged, while the startup row read only the
       settling after the pulse.
     - serious
     - Clamps at 2.5 times the tail current with shorter mirror ratios hold both shifts
       with the input units on vcb. With vcbufi connected, its pairs are degenerated so
       that vcbi follows the held shift, and cm_hold is met at every corner (4.99 mV worst,
       ff_hot), with no measured margin at ss_cold, where the pairs' own compression limits
       the shift.
     - startup bench with +0.3 V and -0.3 V shifts held 8 µs each, project row cm_hold
       (peak-to-peak over the last 2 µs of each shift) and the startup row after each.
   * - R15
     - The ellip(3, 0.5 dB, 43 dB) prototype has exactly the 0.5 dB of the ripple row,
       which read 0.544 dB at ff_cold.
     - serious
     - Ladder resynthesised for 0.25 dB of ripple with the zero at 3.0 times the edge, and a
       lag resistor into G21 and G23 against the spread of the unit's phase over the
       resistor corner (0.451 dB worst, ff_cold).
     - ripple row at every corner, project row ripple_iref at both ends of the iref range
       (0.499 dB worst, ss_hot), crossings table.
   * - R16
     - Noise read 211 µVrms at ff_hot and offset 4.23 mV sigma against 200 µVrms and 3 mV.
     - serious
     - Gate lag resistors shortened, wider P1, a lower-Q ladder, IB mirrors and their
       references at L = 4 and longer trim loads. Both rows are met (188.1 µVrms worst,
       2.87 mV sigma).
     - noise bench at every corner, offset bench with 30 samples.
   * - R17
     - The bias replica loop was held stable by a 40 pF MIM.
     - moderate
     - Loop compensated by design, the 40 pF MIM removed, and the loop opened at the
       follower gate, where a high-impedance node drives a gate.
     - biasloop bench read by the signed margin over the Vc operating range, project row
       pm_bias at every corner, and the biasring transient with the start-up kicks of
       the bn and bp lines (project row bias_ring at every corner).
   * - R18
     - The loop measure folded its sign, so a loop at -230° at crossover read 50°.
     - moderate
     - The margin is read against the return ratio's DC phase, signed.
     - pytest cases of an unstable three-pole loop, of positive feedback without a
       right-half-plane pole (both negative) and of a loop with one such pole.
   * - R19
     - The two-tone plot merged the tones and hid the products in one window lobe.
     - moderate
     - The plot draws the coherent 100 kHz bins that the IM3 measure uses, as stems.
     - doc/twotone.png, read after each regeneration.
   * - R20
     - Every search tried 0.4 and 1.2 V first, where the node common modes leave vcm.
     - serious
     - One shared search starts at the nominal Vc, steps outward by 50 mV to a bracket,
       then bisects five times, and fails at either end or on a turned-over edge.
     - every filter deck, the offset samples (each must give a figure).
   * - R21
     - A model unit without pin capacitance and excess phase lands its edge 15 to 25% high.
     - serious
     - The Verilog-A model gm_unit carries each side's input and output capacitance and
       the unit's excess phase, fitted from small-signal admittances of the extracted core.
     - the model bench at every corner (model_edge, within 0.34 to 0.67% of the
       transistors' edge in the clean-clone run) and the planted Vc buffer fault.
   * - R23
     - CI took 24 min 39 s, with cmloop alone over 7 minutes a corner.
     - serious
     - The shared search of R20, the shifted common modes measured inside the ac and tone
       decks, cmloop on one filter measured a node at a time (68 s at tt), and the drawn
       core simulated from its extraction with the fingers merged.
       Operating points from the corner nodesets of R13, so that none needs gmin
       stepping: the last clean-clone run took 1017 s and 71 CPU minutes in its decks.
     - the README's table of CPU time per bench from the clean-clone CI run.
   * - R24
     - The layout was to wait for a frozen unit.
     - moderate
     - The gdstk script started on the first sizes with every size a constant at its
       top, and took the re-centred P1, P2 and gate resistors.
     - signoff/gm_core.toml (DRC in KLayout and Magic, LVS in netgen, row gm_5mhz).
   * - R25
     - The offset row passed on its 30 samples by chance: 200 samples read 3.10 mV against
       3 mV while CI's 30 read 2.94 mV.
     - serious
     - Every transistor of the filter ranked by its share (design/offset_shares.py); sinks
       and loads lengthened, N1, P1, P2 and N2 enlarged at the same W/L.
     - offset row (2.48 mV over the 30 samples of the cells of note 1.31) and
       ``make mismatch`` (2.357 mV over 200, doc/mismatch.rst, on the commit it names).
   * - R26
     - A state 98 mV off vcm at sf_high_cold and fs_high_cold left ac and startup without
       figures.
     - serious
     - A transient from the off state decays within 1 µs, so it is not a stable state, and
       nodesets fitted over every crossing are the fix (note 3.16).
     - design/offstate.sp, and ac and startup at both crossings in ``make crossings``.
   * - R27
     - Ripple missed at the crossings where the resistor corner opposes the transistors.
     - moderate
     - Open. The node 2 lag was swept and a PMOS gate lag drawn, which met the resistor
       crossings but missed the skewed ones (notes 3.17 and 3.18).
     - doc/crossings.rst (run on the cells before the final unit sizes).
   * - R28
     - The code search landed on code 1 at the edge of the bank.
     - moderate
     - Nodes sized from the extracted pins with a measured 2.7-step calibration, search over
       all sixteen codes (note 3.19).
     - benches/code.sp, code 9.
   * - R29
     - The in-band sum products read up to -39.7 dBc at ff_cold while the im3 row read only
       the difference products.
     - serious
     - Row im3_sum on the largest in-band third-order product, harmonics included; the node
       common mode at 2f was found to set it (note 9.3), and attempts recorded in section 9.
     - rows im3_sum (twotone) and tests/test_twotone.py.
   * - R30
     - Even-order products of -50 to -63 dBc at the differential output without mismatch.
     - moderate
     - Mirrored channel tracks and spines in the drawn core. The rest is the core's own
       asymmetry at -81 to -88 dBc (note 9.2).
     - row even_order (twotone).
   * - R31
     - Five rows held by less than 6% of their limits.
     - moderate
     - Offset, noise and power given margin (notes 1.31 and 1.33); the trades that cost
       other rows are listed in signoff/pending.
     - margin column of the README's results table.
   * - R37
     - Voltage-only injection and half the wire loads hid node 2 below 50° (ff, 1.71 V,
       85 °C).
     - serious
     - Double injection, extracted loads and couplings; short dead-zone source, 0.7 I1 trim
       top, full low clamp engaging at 0.7 of its tail (notes 1.37 and 1.38).
     - rows pm_cm, pm_cm_cross (cmloop).
   * - R38
     - No transmission zero on the offset-sized unit: the unit lags 13.7° at 15 MHz, and the
       gain has no minimum from 8 to 40 MHz.
     - moderate
     - Three attempts failed; still open (note 3.22).
     - row notch (ac).
