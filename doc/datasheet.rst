.. ----------------------------------------------------------------------------
.. datasheet.rst  yamgmc filter datasheet
.. ----------------------------------------------------------------------------

=================
yamgmc datasheet
=================

1. Description
==============

yamgmc is a tunable third-order elliptic Gm-C low-pass filter for the zero-IF baseband of a
low-power receiver on SKY130. Its -3 dB edge is 5.0 MHz, held by a control voltage Vc on the
composite-II transconductors, with a ladder synthesised for 0.25 dB of passband ripple
(0.5 dB at most over the corners) and a transmission zero at 15 MHz. It runs from 1.71 to 1.89 V over -20 to 85 °C.

Eight identical transconductors simulate a doubly terminated LC ladder. Each is a composite
transistor II (N1 and P1 with the composite diode N2/P2 in their sources), whose gm is set by
the gate voltage vcb of P1. A buffer copies the vc pin onto vcb, a bias block mirrors iref and
sets the load current through a replica composite half, and each transconductor carries its
own common-mode feedback and clamps. A 4-bit capacitor code is chosen once at the typical
corner, and at every corner only Vc moves.

2. Pins
=======

The pins are listed below.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.71 to 1.89 V
   * - inp, inn
     - input
     - differential input, common mode vcm ± 50 mV
   * - outp, outn
     - output
     - differential output, 0.5 pF per side
   * - vc
     - input
     - tuning voltage, 0.4 to 1.2 V, high impedance
   * - vcm
     - input
     - common-mode reference, 0.875 V, gate load only
   * - iref
     - input
     - 10 µA ± 10% sunk into the bias block
   * - code3 to code0
     - input
     - capacitor code, static CMOS levels, 1 in this release

3. Characteristics
==================

The figures below are the least and greatest over the five corners (tt, ss_cold, ss_hot,
ff_cold, ff_hot), all on the schematic, from the CI run of 2026-12-23 (``.ci/run`` on a clean
clone, ``signoff run signoff/yamgmc.toml``). Rows marked open are listed in signoff/pending.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - Simulated
     - Unit
   * - -3 dB edge, Vc tuned
     - 4.85 to 5.15
     - 5.000 to 5.003
     - MHz
   * - Tuned Vc
     - 0.4 to 1.2
     - 0.443 to 0.584
     - V
   * - Passband gain at 1 MHz
     - -1 to 1
     - -0.62 to -0.37
     - dB
   * - Passband ripple
     - 0.5 at most
     - 0.479 to 0.544 (open at ff_cold, ff_hot)
     - dB
   * - Stopband, 15 to 100 MHz
     - 30 at least
     - 40.8 to 41.4
     - dB
   * - IM3, 1.0 and 1.2 MHz, 100 mV peak each
     - -40 at most
     - -58.2 to -42.8
     - dBc
   * - Input noise, 10 kHz to 5 MHz (.noise)
     - 200 at most
     - 167.9 to 211.4 (open at ff_cold, ff_hot)
     - µVrms
   * - Input offset, sigma of 30 samples at tt
     - 3 at most
     - 4.23 (open)
     - mV
   * - Vc buffer phase margin
     - 50 at least
     - 92.5 to 99.3
     - deg
   * - Common-mode loop phase margin, worst node
     - 50 at least
     - 59.2 to 67.1
     - deg
   * - Start-up and CM step settling
     - 20 at most
     - 4.08 to 5.89
     - µs
   * - Recovery from a latched common mode
     - 20 at most
     - 0.55 to 0.89
     - µs
   * - Power at tt
     - 5.5 at most
     - 4.72
     - mW

4. Tuning
=========

Every bench searches Vc by bisection between 0.4 and 1.2 V until the -3 dB edge is 5.0 MHz,
and fails when the two ends of the range do not bracket it. gm falls as Vc rises over the
whole range, because the gm peak of the unit lies at 0.30 to 0.39 V (tcell_gm bench, run at
each corner with signoff sim while the cell was sized). The capacitor code was chosen by
design/code_search.py at tt as the code whose tuned Vc lies nearest 0.8 V, which is code 0,
the least capacitance. After the common-mode capacitors were drawn to vss, the
bank moves the node capacitance by only a few percent, so the code moves the tuned Vc by
about 10 mV over its range (0.518 V at code 7 against 0.528 V at code 0 in that search).

5. Blocks
=========

The blocks and their main devices are listed below.

.. list-table::
   :header-rows: 1

   * - Block
     - Contents
     - Count
   * - gm_core
     - tcell (N1 20/3, P1 120/1, N2 400/0.5, P2 600/0.35 LVT, IB sink 88/2 and source 100/2),
       cmfb, common-mode clamps
     - 8
   * - bias
     - reference mirror, cascode line, replica composite half and load loop
     - 1
   * - vcbuf
     - native-pair folded two-stage Miller follower, 7.9 pF compensation
     - 1
   * - capbank
     - 4-bit binary MIM bank with LVT transmission gates and code inverters
     - 3

6. Curves
=========

The tuned response at every corner is shown in response.png, and the two-tone output at tt
in twotone.png. Both are drawn by design/plots.py from the raw files of the run named in
section 3.

.. image:: response.png
.. image:: twotone.png
