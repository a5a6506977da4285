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
synthesised for 0.25 dB of passband ripple and has a transmission zero at 15 MHz. Eight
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
iref      input      10 µA ± 10%, sunk into the bias block
code3..0  input      capacitor code, static CMOS levels, reset value 1 from code_reg
========  =========  ==================================================================

Vc may be driven anywhere from 0.4 to 1.2 V. From 0.6 to 1.0 V the bias loops regulate and
the unit's gm falls monotonically with Vc at every corner (section 6.2), and the five corners
tune to 5.0 MHz inside this range. Outside it the filter stays biased but its edge is not
specified.

4. Code register
================

The capacitor code is held in code_reg, a 4-bit register loaded over a three-wire serial
interface. A word is shifted in MSB first on each rising edge of sclk while load is low, and a
rising edge with load high copies the shift register to the code outputs. An asynchronous
reset (rst_n low) sets the code to 1, the code chosen at tt, and clears the shift register.
The ports are listed below.

=========  =========  ===================================================
Port       Direction  Description
=========  =========  ===================================================
sclk       input      serial clock, 10 MHz at most
rst_n      input      asynchronous reset, active low, code to 1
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
strobes. The register was routed on sky130hd with the kit's stock OpenROAD flow with 26.33 ns
of setup and 0.186 ns of hold slack (``signoff sim signoff/yamgmc.toml flow --corner tt`` of
2026-12-23, 5% derates).

5. Characteristics
==================

Every figure below comes from ngspice on transistors. In the filter benches the eight gm_core
instances are simulated from their extracted netlist (Magic, capacitance only) and bias,
vcbuf, vcbufi and capbank from their schematics with estimated wire loads. signoff writes
"schematic" in the source column whenever any block of a bench is a schematic. The unit
block benches (tcell_gm, headroom) and cmloop use the schematic unit. No figure comes from the
model, which is not written yet.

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
design/curves.toml), on the extracted core, the edge at the fixed code 1. The table below
gives what the run of 2026-12-23 showed. The operating point of each edge point is checked
against vcm as in the Vc search of the benches.

=======  ===================  ======================  =============================
Corner   gm at 0.6 / 1.0 V    gm monotonic 0.6-1.0 V  node common mode within 40 mV
=======  ===================  ======================  =============================
tt       181 / 31 µS          yes                     0.65 to 1.2 V
ss_cold  218 / 45 µS          yes                     0.70 to 1.2 V
ss_hot   159 / 31 µS          yes                     0.60 to 1.2 V
ff_cold  206 / 28 µS          yes                     0.55 and 0.70 to 1.05 V
ff_hot   152 / 25 µS          yes                     0.60 to 1.0 V
=======  ===================  ======================  =============================

7. Crossings
============

Each block's shortest bench was also run at ten corners beyond the specification's five
(transistors against the other passive corner, the skewed corners at both supply ends, fast
and hot at the low supply, slow and cold at the high supply). The results, misses and missing
figures included, are kept in the table "yamgmc crossings", written by ``make crossings``.

8. Layout
=========

gm_core is drawn by layout/gm_core.py with the composite pairs common-centroid, and measures
116.0 by 326.4 µm, an area of 37876 µm² (``signoff run signoff/gm_core.toml`` of 2026-12-23,
which passed DRC in KLayout and Magic, LVS in netgen and the gm_5mhz row). The rest of the
filter is not drawn.

.. figure:: gm_core_layout.png

   gm_core, drawn turned by 90 degrees (layout/plot_gds.py from the built GDS).

9. Known limits
===============

The rows below are open in the project's pending list, and none of them may be taken as met.

====================  ===========================================================================
Item                  State
====================  ===========================================================================
offset                sigma over 3 mV, 3.82 mV on 30 samples (5.50 mV on the 6 of section 5)
im3                   no figure at ff_cold in the last full run, the node common mode left vcm
pm_cm                 no figure at ff_hot in the last full run, 58.8° at tt
startup               no figure at ff_cold and one more corner, the node common modes still ringing
ripple                0.522 dB at ff_cold against 0.5 dB, 0.550 dB in the run below
x_margin, z_margin    no figure at ff_cold, the unit bench reaches only 123 µS at 0.4 V
gm_series             no figure at ff_cold, for the same reason
ripple_incm_high      0.596 dB at ff_cold against 0.5 dB, 0.555 dB in the run below
ripple_incm_low       0.568 dB at ff_cold against 0.5 dB, 0.547 dB in the run below
function_incm_high    1.435 dB at ff_cold against 1 dB, measured with vcbufi not connected
function_incm_low     -2.500 dB at ff_cold against -1 dB, measured with vcbufi not connected
tuning_iref           no figure at ss_hot with iref 10% low, met in the run below
cm_hold               no figure at ff_cold and one more corner, the clamps ring
pm_bias               no crossover found at tt and two more corners after the bias merge
bias_ring             1.60 mV peak to peak of bl at ss_cold against 1 mV
model_edge, model     the Verilog-A model and its bench are not written
fault_circuit_model   the planted circuit fault that must move a model figure is not written
logic_bench           listed as not written, see the note below
logic_setup, hold     listed as not written, see the note below
logic_route           listed as not written, see the note below
code_register         listed as not written, see the note below
fault_logic           listed as not written, see the note below
vcbufi_in_top         listed as not connected, see the note below
====================  ===========================================================================

Note that some rows lag the design. The code register, its testbenches, its flow and its
planted fault now exist (section 4), and vcbufi drives the P1 gates of Gin again, but these
rows stay open until a full sign-off run judges them. The run below is ``signoff sim
signoff/yamgmc.toml ac noise --corner ss_hot,ff_cold`` of 2026-12-23, with vcbufi connected.
It tuned at 0.632 to 0.685 V at ss_hot and 0.773 to 0.801 V at ff_cold with iref 10% low and
high, and missed the ripple rows at ff_cold only (0.268 to 0.284 dB at ss_hot). The input
common-mode rows were met at tt in the run of section 5, and the tone rows with a shifted
input common mode have not been run at the other corners since vcbufi was
connected. The sweep of section 6.2 also found a node common mode more than 40 mV off vcm at
the low end of the Vc operating range, at 0.60 V at tt and at 0.60 and 0.65 V at ss_cold and
ff_cold, so the filter's edge is read from a state at vcm only from 0.65 V (tt) and 0.70 V
(ss_cold, ff_cold) upward. The tuned Vc of every corner lies above these points.
