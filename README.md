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
| bias | cells/bias.spice | cascode mirror from iref and the replica composite half that sets the load current, its loop compensated at the replica drain |
| vcbuf | cells/vcbuf.spice | two-stage Miller follower from vc to the vcb line of the twelve P1 gates outside Gin |
| vcbufi | cells/vcbufi.spice | the same follower with two half pairs on inp and inn, driving vcbi = vc plus the input common mode less vcm to the four P1 gates of Gin |
| capbank | cells/capbank.spice | 4-bit binary cap_mim_m3_1 bank, p-n and to-vss branches, each step 2% of its node's whole capacitance |
| yamgmc | cells/yamgmc.spice | the top: eight gm_core, three capbank, fixed MIM, C2, bias, vcbuf and vcbufi |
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

The table below comes from the run of 2026-12-23 of `.ci/run` on a clean clone of main with an
empty HOME (commit "Rewrap the Vc search's header comment"), printed
by `design/results_table.py` from its `build/signoff/yamgmc/spec`. gm_core is simulated from
its extracted netlist in every filter bench (Magic's extraction with the fingers merged,
`make extract`), and bias, vcbuf, vcbufi and capbank from their schematics. The unit block
benches (tcell_gm, headroom) and the opened copy in cmloop use the schematic unit, because the
drawn core has no device names to probe and no trim line to open. The source column is the
one that signoff writes. The model rows compare the Verilog-A model with the transistors at
each corner, and the logic rows come from Icarus and the OpenROAD flow at one corner. The
code is 1, from the code search of the same day (benches/code.sp). The run ended `SIGNOFF
OPEN`: every row that misses (ripple and both shifted ripple rows at ff_cold, cm_hold,
bias_ring, code_monotonic at ff_cold) is listed in signoff/pending with its reason, and the
stretch rows (im3_stretch, sfdr_model) are printed and gate nothing. The gm_core configuration
ended `SIGNOFF PASS` on the same clone: DRC (KLayout and Magic), LVS, pex, the row gm_5mhz and
its layout fault, with a core area of 48708 µm². The three planted faults of the filter
configuration (Vc buffer inputs swapped, a narrow Vc buffer source, a stale reset code) were
each caught.

| row | unit | source | tt | ss_cold | ss_hot | ff_cold | ff_hot | other |
|---|---|---|---|---|---|---|---|---|
| edge | MHz | schematic | 4.987 | 5.002 | 4.991 | 5.006 | 5.014 |  |
| tuning | V | schematic | 0.7308 | 0.7573 | 0.6558 | 0.7839 | 0.7011 |  |
| offset | mV | schematic |  |  |  |  |  | tt, sigma of 30 samples 2.863 |
| im3 | dBc | schematic | -48.56 | -46.81 | -55.07 | -42.78 | -49.69 |  |
| noise | uVrms | schematic | 166.8 | 146.8 | 160.7 | 169.7 | 186.7 |  |
| stopband | dB | schematic | 40 | 39.54 | 39.3 | 40.56 | 40.46 |  |
| pm_vc | deg | schematic | 90.29 | 93.8 | 91.59 | 88.55 | 87.12 |  |
| pm_cm | deg | schematic | 56.65 | 58.69 | 57.68 | 54.15 | 51.76 |  |
| power | mW | schematic | 5.378 |  |  |  |  |  |
| function_tt | dB | schematic | -0.3533 |  |  |  |  |  |
| function | dB | schematic | -0.3533 | -0.2744 | -0.4681 | -0.2813 | -0.4291 |  |
| startup | us | schematic | 5.595 | 6.085 | 5.65 | 5.555 | 5.394 |  |
| model_edge | % | schematic | 0.7013 | 0.4609 | 0.3433 | 0.6045 | 0.5878 |  |
| logic_bench |  | configured | 0 |  |  |  |  |  |
| logic_setup | ns | configured | 26.33 |  |  |  |  |  |
| logic_hold | ns | configured | 0.1858 |  |  |  |  |  |
| logic_route |  | configured | 0 |  |  |  |  |  |
| im3_stretch | dBc | schematic | -48.56 | -46.81 | -55.07 | -42.78 | -49.69 |  |
| sfdr_model | dB | schematic | 44.26 | 43.01 | 49.07 | 39.86 | 45.32 |  |
| ripple | dB | schematic | 0.3867 | 0.3637 | 0.2686 | 0.5771 | 0.4194 |  |
| latch | us | schematic | 1.409 | 1.658 | 1.359 | 1.139 | 1.039 |  |
| x_margin | V | schematic | 0.06438 | 0.05964 | 0.02755 | 0.0979 | 0.06094 |  |
| z_margin | V | schematic | 0.383 | 0.09921 | 0.3309 | 0.4577 | 0.6917 |  |
| gm_series |  | schematic | 1.034 | 1.046 | 1.054 | 1.026 | 1.036 |  |
| switch_corner | MHz | schematic | 1901 | 785.4 | 1005 | 2483 | 1871 |  |
| vc_follow | mV | schematic | 0.03857 | 0.02664 | 0.04959 | 0.03293 | 0.0581 |  |
| vc_dc_follow | mV | schematic | 0.03882 | 0.02698 | 0.04999 | 0.03308 | 0.05822 |  |
| ripple_incm_high | dB | schematic | 0.397 | 0.3763 | 0.2687 | 0.5878 | 0.426 |  |
| ripple_incm_low | dB | schematic | 0.3759 | 0.3812 | 0.2613 | 0.5647 | 0.4116 |  |
| function_incm_high | dB | schematic | -0.1522 | 0.02087 | -0.5094 | 0.1084 | -0.2956 |  |
| function_incm_low | dB | schematic | -0.4758 | -0.4467 | -0.2351 | -0.6617 | -0.5037 |  |
| tuning_iref | V | schematic |  |  |  |  |  | ss_hot iref_scale=0.9 0.6218; ss_hot iref_scale=1.1 0.6808; ff_cold iref_scale=0.9 0.7683; ff_cold iref_scale=1.1 0.798 |
| cm_hold | mV | schematic | 363 | 0.00689 | 403.2 | 411.1 | 357.2 |  |
| pm_bias | deg | schematic | 74.65 | 74.22 | 76.93 | 72.68 | 75.41 |  |
| bias_ring | mV | schematic | 619.6 | 531.9 | 594.6 | 648.5 | 683.2 |  |
| pm_vcbi | deg | schematic | 96.1 | 98.6 | 96.84 | 95.09 | 93.83 |  |
| vcbi_follow | mV | schematic | 5.174 | 6.657 | 5.309 | 4.914 | 3.768 |  |
| bank_step | % | schematic | 1.984 |  |  |  |  |  |
| bank_step_spread | % | schematic | 2.223 | 2.076 | 2.181 | 3.234 | 3.247 |  |
| code_monotonic |  | schematic | 1 | 1 | 1 | 0 | 1 |  |

The run took 1017 s (16 min 57 s) on 8 cores from `make test` to the last verdict, as `.ci/run` printed it. The CPU time
of each deck bench, from `design/cpu_table.py`, is given below. The command benches are not in
it: the model bench took 64 to 74 CPU seconds a corner (its own cpu_s figure), the flow about
70 s and the logic bench a few seconds. Every operating point except two codes of the code
sweep at ff_cold now converges by Newton alone from the corner nodesets of
benches/nodeset.inc, where it took true gmin stepping or the transient fallback before (259 CPU minutes in the previous clean-clone run).

| bench | runs | CPU (s) | per run (s) |
|---|---|---|---|
| tone | 5 | 941 | 188 |
| offset | 30 | 871 | 29 |
| twotone | 5 | 634 | 127 |
| codesweep | 5 | 347 | 69 |
| startup | 5 | 322 | 64 |
| ac | 9 | 279 | 31 |
| latch | 5 | 248 | 50 |
| biasring | 5 | 164 | 33 |
| noise | 5 | 119 | 24 |
| vcbiloop | 5 | 117 | 23 |
| vcloop | 5 | 75 | 15 |
| cmloop | 5 | 71 | 14 |
| biasloop | 5 | 35 | 7 |
| power | 1 | 31 | 31 |
| capbank | 5 | 10 | 2 |
| vcfollow | 5 | 9 | 2 |
| headroom | 5 | 8 | 2 |
| tcell_gm | 5 | 6 | 1 |
| all | 115 | 4289 | |

The datasheet is doc/datasheet.rst, with its characteristics tables and plots generated from
an earlier clean-clone run of the same day on commit "Larger sense capacitors ..." (`make datasheet`), whose figures this run repeated, and doc/crossings.rst holds the crossing corners of `make
crossings`.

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
