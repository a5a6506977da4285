<!-- ------------------------------------------------------------------------
  README.md  yamgmc tunable elliptic Gm-C low-pass filter
------------------------------------------------------------------------- -->

# yamgmc

yamgmc is a third-order elliptic Gm-C low-pass channel filter for the zero-IF baseband of a
low-power receiver, at transistor level on the SKY130 PDK. Its -3 dB edge is 5.0 MHz, held
within 3% at every corner from 1.71 to 1.89 V and -20 to 85 °C by one control voltage Vc on
the composite-II transconductors. The ladder is synthesised for 0.25 dB of passband ripple
against the 0.5 dB limit, with a transmission zero at 15 MHz. A 4-bit capacitor code is
chosen once at the typical corner. The transconductor core gm_core is drawn, and every filter
bench simulates its eight instances from the extracted netlist.

## 1. Block diagram

The filter simulates a doubly terminated LC ladder with eight identical fully differential
transconductors. Every arrow below is one gm_core (a transconductor with its own CMFB), and
Gin is two of them in parallel so that the passband gain is 0 dB.

```
            Gin (2 units)        G12                  G23
 inp/inn ------>[ node 1 ]------------>[ node 2 ]------------>[ node 3 ]----> outp/outn
                 C1, Gs   <------------   CL     <------------ C3, Gl
                   |          G21                  G32           |
                   +----------------------- C2 ------------------+
 vc --> vcbuf --> vcb (P1 gates)          iref --> bias --> bn, bp, bl, bc
 vc, inp, inn --> vcbufi --> vcbi (P1 gates of Gin)
 code[3:0] --> three capbank (C1, CL, C3)
```

The blocks are listed in the table below, one SPICE subcircuit a file in cells/.

| block | file | contents |
|---|---|---|
| tcell | cells/tcell.spice | composite-II transconductor, N1, N2, P1, P2 per half, IB sink and source, cascoded PMOS loads with a CMFB trim part |
| cmfb | cells/cmfb.spice | resistive sense with a capacitor across each Rcm, single-stage trim amplifier |
| gm_core | cells/gm_core.spice | one tcell, its cmfb and the common-mode clamps (the layout core) |
| bias | cells/bias.spice | cascode mirror from iref, start-up kicks of the bn and bp lines, and the replica composite half that sets the load current, its loop compensated at the replica drain |
| vcbuf | cells/vcbuf.spice | two-stage Miller follower from vc to the vcb line of the twelve P1 gates outside Gin |
| vcbufi | cells/vcbufi.spice | the same follower with degenerated pairs and two half pairs on inp and inn, driving vcbi = vc plus the input common mode less vcm to the four P1 gates of Gin |
| capbank | cells/capbank.spice | 4-bit binary cap_mim_m3_1 bank, p-n and to-vss branches, each step 2% of its node's whole capacitance |
| yamgmc | cells/yamgmc.spice | the top: eight gm_core, three capbank, fixed MIM, C2, the node 2 lag resistors of G21 and G23, bias, vcbuf and vcbufi |
| code_reg | rtl/code_reg.sv | 4-bit capacitor code register with a three-wire serial load, reset to code 1 |
| gm_unit | model/gm_unit.va | Verilog-A model of one unit for OpenVAF, fitted at each corner by the model bench |

The top-level ports are listed below.

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V |
| inp, inn | input | differential input, common mode vcm ± 50 mV |
| outp, outn | output | differential output, 0.5 pF per side |
| vc | input | tuning voltage, 0.4 to 1.2 V, high impedance |
| vcm | input | common-mode reference, 0.875 V, gate load only |
| iref | input | 10 µA ± 10% sunk into the bias block |
| code3 to code0 | input | capacitor code, static CMOS levels |

## 2. Results

The table below comes from the run of 2026-12-24 of `.ci/run` on a clean clone of main with an
empty HOME (commit "Note on the start-up detectors and the operating points met on the way"), printed
by `design/results_table.py` from its `build/signoff/yamgmc/spec`. gm_core is simulated from
its extracted netlist in every filter bench (Magic's extraction with the fingers merged,
`make extract`), and bias, vcbuf, vcbufi and capbank from their schematics. The unit block
benches (tcell_gm, headroom) and the opened copy in cmloop use the schematic unit, because the
drawn core has no device names to probe and no trim line to open. The source column is the
one that signoff writes. The model rows compare the Verilog-A model with the transistors at
each corner, and the logic rows come from Icarus and the OpenROAD flow at one corner. The
code is 1, from the code search of 2026-12-24 (benches/code.sp). The run ended `SIGNOFF
PASS` with signoff/pending empty, and the stretch rows (im3_stretch, sfdr_model) are printed
and gate nothing. The gm_core configuration ended `SIGNOFF PASS` on the same clone: DRC
(KLayout and Magic), LVS, pex, the row gm_5mhz and its layout fault, with a core area of
48708 µm². The three planted faults of the filter configuration (Vc buffer inputs swapped, a
narrow Vc buffer source, a stale reset code) were each caught. The rows that hold with little
margin are listed in the datasheet's known limits.

| row | unit | source | tt | ss_cold | ss_hot | ff_cold | ff_hot | other |
|---|---|---|---|---|---|---|---|---|
| edge | MHz | schematic | 5.015 | 5.013 | 5.002 | 5.007 | 5.014 |  |
| tuning | V | schematic | 0.7323 | 0.7542 | 0.6573 | 0.787 | 0.7089 |  |
| offset | mV | schematic |  |  |  |  |  | tt, sigma of 30 samples 2.939 |
| im3 | dBc | schematic | -48.52 | -46.87 | -55.29 | -42.63 | -49.53 |  |
| noise | uVrms | schematic | 167.6 | 147.6 | 162.2 | 171.9 | 189.1 |  |
| stopband | dB | schematic | 39.47 | 38.99 | 38.72 | 40.08 | 39.97 |  |
| pm_vc | deg | schematic | 90.37 | 93.34 | 91.6 | 88.61 | 87.25 |  |
| pm_cm | deg | schematic | 57.27 | 59.31 | 58.29 | 54.77 | 52.51 |  |
| power | mW | schematic | 5.415 |  |  |  |  |  |
| function_tt | dB | schematic | -0.3461 |  |  |  |  |  |
| function | dB | schematic | -0.3461 | -0.2721 | -0.4614 | -0.2747 | -0.4094 |  |
| startup | us | schematic | 1.843 | 4.244 | 2.415 | 1.418 | 1.434 |  |
| model_edge | % | schematic | 0.6376 | 0.4476 | 0.3562 | 0.6322 | 0.5747 |  |
| logic_bench |  | configured | 0 |  |  |  |  |  |
| logic_setup | ns | configured | 26.33 |  |  |  |  |  |
| logic_hold | ns | configured | 0.1858 |  |  |  |  |  |
| logic_route |  | configured | 0 |  |  |  |  |  |
| im3_stretch | dBc | schematic | -48.52 | -46.87 | -55.29 | -42.63 | -49.53 |  |
| sfdr_model | dB | schematic | 44.07 | 42.4 | 48.64 | 39.84 | 45.09 |  |
| ripple | dB | schematic | 0.2393 | 0.261 | 0.4407 | 0.4506 | 0.2633 |  |
| latch | us | schematic | 1.389 | 1.61 | 1.351 | 1.149 | 1.089 |  |
| x_margin | V | schematic | 0.06447 | 0.06062 | 0.02768 | 0.09744 | 0.06042 |  |
| z_margin | V | schematic | 0.3831 | 0.1074 | 0.3333 | 0.4554 | 0.684 |  |
| gm_series |  | schematic | 1.034 | 1.044 | 1.054 | 1.027 | 1.036 |  |
| switch_corner | MHz | schematic | 1901 | 785.4 | 1005 | 2483 | 1871 |  |
| vc_follow | mV | schematic | 0.03857 | 0.02664 | 0.04959 | 0.03293 | 0.0581 |  |
| vc_dc_follow | mV | schematic | 0.03884 | 0.02742 | 0.05018 | 0.03297 | 0.05755 |  |
| ripple_incm_high | dB | schematic | 0.2377 | 0.2604 | 0.4399 | 0.4544 | 0.2671 |  |
| ripple_incm_low | dB | schematic | 0.2402 | 0.2504 | 0.4328 | 0.4563 | 0.2585 |  |
| function_incm_high | dB | schematic | -0.3844 | -0.2637 | -0.6447 | -0.2597 | -0.4765 |  |
| function_incm_low | dB | schematic | -0.1981 | -0.1111 | -0.04579 | -0.2471 | -0.2626 |  |
| tuning_iref | V | schematic |  |  |  |  |  | ss_hot iref_scale=0.9 0.6261; ss_hot iref_scale=1.1 0.6823; ff_cold iref_scale=0.9 0.773; ff_cold iref_scale=1.1 0.8011 |
| ripple_iref | dB | schematic |  |  |  |  |  | tt iref_scale=0.9 0.2386; tt iref_scale=1.1 0.2538; ss_cold iref_scale=0.9 0.2436; ss_cold iref_scale=1.1 0.2551; ss_hot iref_scale=0.9 0.3511; ss_hot iref_scale=1.1 0.4993; ff_cold iref_scale=0.9 0.4864; ff_cold iref_scale=1.1 0.4598; ff_hot iref_scale=0.9 0.3048; ff_hot iref_scale=1.1 0.2465 |
| cm_hold | mV | schematic | 0.1953 | 0.01746 | 0.2544 | 0.1918 | 4.993 |  |
| pm_bias | deg | schematic | 75.27 | 75.26 | 77.75 | 72.96 | 75.63 |  |
| bias_ring | mV | schematic | 0.079 | 0.3679 | 0.0914 | 0.112 | 0.0948 |  |
| pm_vcbi | deg | schematic | 92.7 | 93.47 | 92.92 | 92.41 | 91.95 |  |
| vcbi_follow | mV | schematic | 0.7484 | 2.259 | 0.9389 | 0.6166 | 0.8229 |  |
| bank_step | % | schematic | 1.984 |  |  |  |  |  |
| bank_step_spread | % | schematic | 2.223 | 2.076 | 2.181 | 3.234 | 3.247 |  |
| code_monotonic |  | schematic | 1 | 1 | 1 | 1 | 1 |  |

The run took 708 s (11 min 48 s) on 8 cores from `make test` to the last verdict, as `.ci/run`
printed it. Its figures are identical, row by row, to those of the clean-clone run on the
commit "Guesses and a longer Newton limit in the buffer loop bench", from which the datasheet
was generated, and the commits between the two change only documents. The CPU time of each
deck bench, from `design/cpu_table.py`, is given below. The command benches are not in it:
the model bench took 58 to 63 CPU seconds a corner (its own cpu_s figure), the flow about
70 s and the logic bench a few seconds. Every operating point converges without ngspice's
transient fallback, from the corner nodesets of benches/nodeset.inc in the filter benches
and from the guesses of their own decks elsewhere.

| bench | runs | CPU (s) | per run (s) |
|---|---|---|---|
| tone | 5 | 879 | 176 |
| offset | 30 | 706 | 24 |
| twotone | 5 | 465 | 93 |
| ac | 15 | 353 | 24 |
| startup | 5 | 261 | 52 |
| latch | 5 | 173 | 35 |
| codesweep | 5 | 130 | 26 |
| biasring | 5 | 119 | 24 |
| vcbiloop | 5 | 93 | 19 |
| noise | 5 | 86 | 17 |
| vcloop | 5 | 59 | 12 |
| cmloop | 5 | 52 | 10 |
| biasloop | 5 | 33 | 7 |
| power | 1 | 20 | 20 |
| capbank | 5 | 8 | 2 |
| headroom | 5 | 7 | 1 |
| vcfollow | 5 | 7 | 1 |
| tcell_gm | 5 | 6 | 1 |
| all | 121 | 3457 | |

The datasheet is doc/datasheet.rst, with its characteristics tables and plots generated from
that earlier run and from `make curves` on its commit (`make datasheet`), and doc/crossings.rst
holds the crossing corners of `make crossings`, run on the commit "Ripple row at both ends of
the iref range", whose cells differ from the named run only in the vcbufi degeneration units.

## 3. Use

Two commands do the whole set-up on a fresh machine with the PDK, ngspice and signoff
installed. `make run` builds the Python environment and simulates the filter at the typical
corner, printing its figures. `make test` runs the tests of the measurement package and then
`signoff run signoff/yamgmc.toml`, every bench at every corner.

| target | action |
|---|---|
| `make run` | ac, tone, twotone, noise and power at tt, with their figures |
| `make test` | builds the gm_core GDS, runs pytest, then the whole sign-off of the filter and of gm_core |
| `make gmid` | gm/ID tables of the kit's MOS flavours into build/gmid/ |
| `make code` | capacitor code search at tt, written to benches/code.sp |
| `make decks` | regenerates benches/cmloop.sp from the cells |
| `make nodeset` | operating-point guesses of the filter from its five corners, written to benches/nodeset.inc |
| `make model` | compiles model/gm_unit.va with OpenVAF into build/model/ |
| `make rtl` | Icarus testbench and reset test of the code register |
| `make flow` | the code register through OpenROAD-flow-scripts on sky130hd into build/flow/ |
| `make curves` | gm(Vc) of the unit and the filter edge against Vc at the five corners, outside CI |
| `make datasheet RUN=... CURVES=...` | characteristics tables and plots of doc/datasheet.rst from a run folder |
| `make sweep` | the filter benches at every corner, outside CI |
| `make gds` | the gm_core layout, written to build/gds/gm_core.gds |
| `make extract` | LVS and extraction of gm_core, with the fingers merged into build/extracted/gm_core_merged.spice |
| `make crossings` | each block's shortest bench at ten crossing corners, outside CI, written to doc/crossings.rst |
| `make layout-png` | doc/gm_core_layout.png from the built GDS |

signoff is a tool that the project needs and does not contain. It runs the benches at each
corner and holds every figure to the specification's limits. Its last line is the verdict,
and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is
listed in signoff/pending, which CI prints, with the reason for each row.

## 4. Layout of the project

| folder | contents |
|---|---|
| cells/ | one block a file, hand-written SPICE |
| rtl/ | the code register in SystemVerilog, its testbenches and its flow script |
| model/ | the Verilog-A model of the unit |
| benches/ | plain ngspice decks, one per figure group |
| layout/ | the gdstk script that draws gm_core and the script that plots it |
| design/ | gm/ID sweep, sizing scripts, ladder synthesis, code search, bench generator |
| yamgmc/ | Python measurement package (raw files, edge, stopband, ripple, IM3, settling) |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | pytest, with the project's own inputs in tests/cases/ |
| doc/ | datasheet, design review table, design notes and crossings table |
