.. ----------------------------------------------------------------------------
.. datasheet.rst  yamgmc filter datasheet
.. ----------------------------------------------------------------------------

=================
yamgmc datasheet
=================

1. Description
==============

yamgmc is a tunable third-order elliptic Gm-C low-pass filter for the zero-IF baseband of a
low-power receiver on the SKY130 PDK. Its -3 dB edge is 5.0 MHz, held within 3% at every
corner from 1.71 to 1.89 V and -20 to 85 °C by one control voltage Vc. The ladder is
synthesised for 0.25 dB of passband ripple and with a zero at 15 MHz; on transistors the
response has no notch (section 9). Eight
identical composite-II transconductors (gm_core) simulate a doubly terminated LC ladder, and
their gm is set by the gate voltage of P1, which a buffer copies from the vc pin. A 4-bit
capacitor code is loaded once through the code register, and at every corner only Vc moves.

2. Block diagram
================

Every arrow is one gm_core with its own common-mode feedback. Gin is two units in parallel, so
the passband gain is 0 dB.

.. code-block:: text

               Gin (2 units)        G12                  G23
    inp/inn ------>[ node 1 ]------------>[ node 2 ]------------>[ node 3 ]----> outp/outn
                    C1, Gs   <------------   CL     <------------ C3, Gl
                      |          G21                  G32           |
                      +----------------------- C2 ------------------+
    vc --> vcbuf --> vcb (P1 gates of six units)
    vc, inp, inn --> vcbufi --> vcbi (P1 gates of Gin)
    iref --> bias --> bn, bp, bl, bc
    sclk, sdi, load, rst_n --> code_reg --> code3..code0 --> three capbank (C1, CL, C3)

3. Pins
=======

The pins of the filter and their operating levels are listed below.

========  =========  ==================================================================
Pin       Direction  Level and range
========  =========  ==================================================================
vdd, vss  supply     1.71 to 1.89 V
inp, inn  input      differential input, common mode vcm ± 50 mV, 100 mV peak per tone
outp      output     differential output, 0.5 pF per side
outn      output     as outp
vc        input      0.4 to 1.2 V at the pin, operated from 0.6 to 1.0 V, high impedance
vcm       input      0.875 V common-mode reference, gate load only
iref      input      10 µA ± 10%, sunk into the bias block at 1.19 to 1.37 V
code3..0  input      capacitor code, static CMOS levels, reset value 9 from code_reg
========  =========  ==================================================================

Vc may be driven anywhere from 0.4 to 1.2 V. From 0.6 to 1.0 V the bias loops regulate and
the unit's gm falls monotonically with Vc at every corner (section 6.2), and the five corners
tune to 5.0 MHz inside this range. Outside it the filter stays biased but its edge is not
specified. The node common modes hold within 40 mV of vcm over the Vc range of each corner
given in section 6.2. A start at a low Vc can also settle off vcm: at ss_hot with iref 10% low,
where the filter tunes at 0.648 V, a start with Vc held at 0.60 V leaves node 2 about 0.1 V
low, and node 2 returns to vcm once Vc rises past 0.625 V (doc/notes.rst 1.38, plain ngspice
runs outside CI).

After the supply ramps, the bias block drives its bn and bp lines by two start-up kicks that
stay on until each line's diode carries most of its final current, and are off in operation.
bl is still settling from 5 to 8 µs after a 1 µs ramp (bias_ring, section 9), and the
filter's node common modes settle within 2.916 µs of the ramp at ss_cold (startup row,
section 5). With the
iref source at 0 (the biasring bench at tt, 20 MΩ to vdd left on the pin) both kicks are off
20 µs after the ramp.

4. Code register
================

The capacitor code is held in code_reg, a 4-bit register loaded over a three-wire serial
interface. A word is shifted in MSB first on each rising edge of sclk while load is low, and a
rising edge with load high copies the shift register to the code outputs. An asynchronous
reset (rst_n low) sets the code to 9, the code chosen at tt, and clears the shift register.
The ports are listed below.

=========  =========  ===================================================
Port       Direction  Description
=========  =========  ===================================================
sclk       input      serial clock, 10 MHz at most
rst_n      input      asynchronous reset, active low, code to 9
sdi        input      serial data, MSB first
load       input      strobe, high at a rising edge of sclk to load
code[3:0]  output     capacitor code, to code3..code0 of the filter
=========  =========  ===================================================

The interface timing is given below. sdi and load change on the falling edge of sclk.

==============================================  ===========  ====
Parameter                                       Value        Unit
==============================================  ===========  ====
sclk period                                     100 or more  ns
sdi and load valid after the falling sclk edge  20 at most   ns
sclk edges per word, load low                   4
sclk edges to load, load high                   1
==============================================  ===========  ====

Note that the shift register moves on every rising edge with load low. After a load the host
must stop sclk or send a whole new word, and it must not drop load for one clock between two
strobes. The register was routed on sky130hd with the kit's stock OpenROAD flow with 26.32 ns
of setup and 0.184 ns of hold slack (flow bench of the clean-clone CI run of section 5, 5%
derates).

5. Characteristics
==================

Every figure below comes from ngspice on transistors. In the filter benches the eight gm_core
instances are simulated from their extracted netlist (Magic, capacitance only) and bias,
vcbuf, vcbufi and capbank from their schematics with estimated wire loads. signoff writes
"schematic" in the source column whenever any block of a bench is a schematic. The unit
block benches (tcell_gm, headroom) and cmloop use the schematic unit, cmloop with every wire load
and coupling of the extraction. The model rows compare
the Verilog-A model gm_unit, fitted at each corner from block benches of the extracted core,
with the transistor filter at the same corner and Vc.

.. include:: characteristics.rst

6. Curves
=========

6.1 Response, distortion, noise and offset
------------------------------------------

The curves below are drawn from the raw files and logs of the run named in section 5.

.. include:: figures.rst

6.2 Tuning
----------

gm_vc and edge_vc sweep Vc from 0.4 to 1.2 V at every corner outside CI (``make curves``,
design/curves.toml), on the extracted core, the edge at the fixed code 9. The table below
gives the run made on the commit of the clean-clone CI run of section 5. The operating point
of each edge point is checked against vcm as in the Vc search of the benches.

=======  ===================  ======================  ================================
Corner   gm at 0.6 / 1.0 V    gm monotonic 0.6-1.0 V  node common mode within 40 mV
=======  ===================  ======================  ================================
tt       183 / 45 µS          yes                     0.55 to 1.2 V
ss_cold  205 / 57 µS          yes                     0.60 V and 0.70 to 1.2 V
ss_hot   166 / 43 µS          yes                     0.50 to 1.2 V
ff_cold  202 / 45 µS          yes                     0.70 to 1.2 V
ff_hot   161 / 42 µS          yes                     0.60 to 1.15 V
=======  ===================  ======================  ================================

Every tuned Vc of that run (0.698 to 0.846 V) lies inside the range of its corner where the
node common modes hold, and so does the run at ss_hot with iref 10% low, which tunes at
0.648 V.

7. Crossings
============

Each block's shortest bench was also run at ten corners beyond the specification's five
(transistors against the other passive corner, the skewed corners at both supply ends, fast
and hot at the low supply, slow and cold at the high supply). The results, misses and missing
figures included, are kept in the table "yamgmc crossings", written by ``make crossings``.

8. Layout
=========

gm_core is drawn by layout/gm_core.py with the composite pairs common-centroid, and measures
308.0 by 372.8 µm, an area of 114820 µm² (``signoff run signoff/gm_core.toml``, which passed
DRC in KLayout and Magic, LVS in netgen, the gm_5mhz row and its planted layout fault). The
CMFB devices stand on the rows either side of the gap between the NMOS and PMOS bands, and
the nets that cross it (trim, sd, sb and tg) are joined by met4 jumpers over their own
devices, which keeps each at 10 to 27 fF to ground. The sense capacitors stand beside the
sense resistors. The rest of the filter is not drawn.

.. figure:: gm_core_layout.png

   gm_core, drawn turned by 90 degrees (layout/plot_gds.py from the built GDS).

9. Known limits
===============

The clean-clone CI run of section 5 (offset 2.116 mV sigma over the 30 CI samples at tt) leaves
the rows below unmet. They stand in signoff/pending with their reasons. The 200-sample
offset of doc/mismatch.rst (2.357 mV) was run on an earlier commit and not repeated.

================  ===============================================================================
Row               State in that run
================  ===============================================================================
notch             no local minimum of the gain from 8 to 40 MHz at any corner, since the unit
                  lags 13.7° at 15 MHz at tt (doc/notes.rst 3.22)
ripple_iref       0.572 dB at ss_hot with iref 10% high (0.481 dB with iref 10% low); the other
                  corners hold at both ends of the iref range, ff_cold least (0.478 dB)
bias_ring         bl still settling 5 to 8 µs after the supply ramp at every corner (12 to 156 mV),
                  with the larger load units on bl
================  ===============================================================================

Rows of that run that hold with less than 10% of their limit in hand:

================  ===============================================================================
Row               State in that run
================  ===============================================================================
im3_sum           -40.58 dBc at ff_cold against -40 dBc, from the node common modes at twice the
                  tone frequency, which modulate the gm of the units that read them
im3               -42.96 dBc at ff_cold against -40 dBc, from the same common modes
noise             192.1 µVrms at ff_hot against 200 µVrms, led by the sink and source IB
                  devices and N1 (doc/notes.rst 1.20), read up to 5.000 MHz
pm_cm_cross       52.07° at ff, 1.71 V, 85 °C against 50°, node 2, read by double injection with
                  the extraction's wire loads and couplings (doc/notes.rst 1.36 to 1.38)
pm_cm             53.65° at ff_hot against 50°, the same loop
power             5.203 mW at tt against 5.5 mW, with the low clamp at its full current
                  (doc/notes.rst 1.33 and 1.38)
ripple_incm_high  0.469 dB at ff_cold against 0.5 dB with the input common mode 50 mV high
ripple_incm_low   0.459 dB at ff_cold against 0.5 dB with the input common mode 50 mV low
ripple            0.457 dB at ff_cold against 0.5 dB, where the unit's phase at 5 MHz leads
                  most against the node 2 lag set for ss_hot (doc/notes.rst 3.14 and 3.21)
pm_bias           54.3° against 50°, not yet traced
gm_series         1.03 against the 0.9 to 1.1 band, the unit's series gain
bank_step         1.983% against the 1.9 to 2.1% band, the bank's mean step
edge              5.011 MHz against 4.85 to 5.15 MHz, which is the Vc search's resolution inside
                  a 3% band
code_monotonic    1 at every corner against at least 1, a pass or fail figure whose margin reads
                  0 by construction
================  ===============================================================================

The stretch rows are printed and gate nothing. At the crossing corners the ripple misses
where the resistor corner is set against the transistor corner, and the table of section 7
was run on the cells before the final unit sizes.
