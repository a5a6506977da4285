<!-- ------------------------------------------------------------------------
  README.md  yamgmc tunable elliptic Gm-C low-pass filter
------------------------------------------------------------------------- -->

# yamgmc

yamgmc is a third-order elliptic Gm-C low-pass channel filter for the zero-IF baseband of a
low-power receiver, at transistor level on the SKY130 PDK. Its -3 dB edge is 5.0 MHz, held
within 3% at every corner from 1.71 to 1.89 V and -20 to 85 °C by one control voltage Vc on
the composite-II transconductors. The ladder is synthesised for 0.25 dB of passband ripple
against the 0.5 dB limit and with a zero at 15 MHz; on transistors the response has no notch
(the notch row in signoff/pending). A 4-bit capacitor code is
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
| code_reg | rtl/code_reg.sv | 4-bit capacitor code register with a three-wire serial load, reset to code 9 |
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

The table below comes from the run of `.ci/run` on a clean clone of main with an empty HOME
on commit 30431df ("cmloop generator: one helper lists a subcircuit's inner nets"), printed by `design/results_table.py` from its
`build/signoff/yamgmc/spec`. The netlist column names what each row simulates: the extracted
gm_core (Magic, fingers merged, `make extract`) with bias, vcbuf, vcbufi and capbank on their
schematics, the schematic alone, or the model, logic or flow. The margin column gives the
worst figure's distance from its limit in percent of the limit. The code is 8, from the code
search named in benches/code.sp. The run ended `SIGNOFF OPEN`: pm_cm, pm_cm_cross, notch,
ripple_incm_high, ripple_iref, cm_hold, bias_ring and model_edge miss and stand in
signoff/pending with their reasons, with the planted fault that aims at model_edge. The
gm_core configuration ended `SIGNOFF PASS` (DRC in KLayout and Magic, LVS, pex, gm_5mhz and
its layout fault) with a core area of 120461 µm². The offset over 200 mismatch samples outside
CI is 2.357 mV (`make mismatch`, doc/mismatch.rst, on the commit that it names, before the
CMFB nets were jumpered and P1 went from 640 to 800 µm). signoff notes that an operating point of
cmloop came from ngspice's transient fallback: that is the Vc search solving its points by the
transient alone at tt and ff with 1.71 V and -20 °C, where the node common modes settle 7 to
10 mV below vcm as at tt (doc/notes.rst 4.17). cmloop loads its schematic units with the
extraction's wire loads and keeps the extraction's couplings between nets of one subcircuit
(doc/notes.rst 1.37).

| row | unit | limit | netlist | tt | ss_cold | ss_hot | ff_cold | ff_hot | other | worst | margin |
|---|---|---|---|---|---|---|---|---|---|---|---|
| edge | MHz | 4.85 to 5.15 | extracted gm_core, other blocks schematic | 5.008 | 4.997 | 5.008 | 5.007 | 5.002 |  | 5.008 | 2.8 % |
| tuning | V | 0.4 to 1.2 | extracted gm_core, other blocks schematic | 0.7886 | 0.8058 | 0.7058 | 0.8417 | 0.7667 |  | 0.8417 | 29.9 % |
| offset | mV | sigma at most 3 | extracted gm_core, other blocks schematic |  |  |  |  |  | tt sigma of 30 samples 1.903 | 1.903 | 36.6 % |
| im3 | dBc | at most -40 | extracted gm_core, other blocks schematic | -48.18 | -46.26 | -54.08 | -42.86 | -49.44 |  | -42.86 | 7.2 % |
| noise | uVrms | at most 200 | extracted gm_core, other blocks schematic | 169.4 | 149.6 | 166.9 | 169.1 | 191.4 |  | 191.4 | 4.3 % |
| stopband | dB | at least 30 | extracted gm_core, other blocks schematic | 34.09 | 33.57 | 33.19 | 33.81 | 34.31 |  | 33.19 | 10.6 % |
| pm_vc | deg | at least 50 | extracted gm_core, other blocks schematic | 80.23 | 80.73 | 81.2 | 78.79 | 77.87 |  | 77.87 | 55.7 % |
| pm_cm | deg | at least 50 | schematic | 52.57 | 54.93 | 54.11 | 48.88 | 46.39 |  | 46.39 | -7.2 % |
| power | mW | at most 5.5 | extracted gm_core, other blocks schematic | 4.897 |  |  |  |  |  | 4.897 | 11.0 % |
| function_tt | dB | -1 to 1 | extracted gm_core, other blocks schematic | -0.3336 |  |  |  |  |  | -0.3336 | 66.6 % |
| function | dB | -1 to 1 | extracted gm_core, other blocks schematic | -0.3336 | -0.2691 | -0.4597 | -0.2945 | -0.4014 |  | -0.4597 | 54.0 % |
| startup | us | at most 20 | extracted gm_core, other blocks schematic | 2.949 | 3.834 | 4.249 | 2.428 | 2.766 |  | 4.249 | 78.8 % |
| model_edge | % | at most 2 | model (gm_unit), against the extracted gm_core filter | 1.93 | 2.081 | 1.614 | 1.596 | 2.054 |  | 2.081 | -4.0 % |
| logic_bench |  | at most 0 | RTL in Icarus | 0 |  |  |  |  |  | 0 | 0 |
| logic_setup | ns | at least 0 | routed netlist (OpenROAD) | 26.32 |  |  |  |  |  | 26.32 | 26.32 ns |
| logic_hold | ns | at least 0 | routed netlist (OpenROAD) | 0.1836 |  |  |  |  |  | 0.1836 | 0.1836 ns |
| logic_route |  | at most 0 | routed netlist (OpenROAD) | 0 |  |  |  |  |  | 0 | 0 |
| im3_stretch | dBc | at most -50 | extracted gm_core, other blocks schematic | -48.18 | -46.26 | -54.08 | -42.86 | -49.44 |  | -42.86 | -14.3 % (stretch) |
| sfdr_model | dB | at least 50 | model (gm_unit), against the extracted gm_core filter | 43.68 | 42.27 | 48.39 | 40.64 | 45.36 |  | 40.64 | -18.7 % (stretch) |
| ripple | dB | at most 0.5 | extracted gm_core, other blocks schematic | 0.3426 | 0.3439 | 0.4255 | 0.4892 | 0.3601 |  | 0.4892 | 2.2 % |
| notch | dB | at least 3 | extracted gm_core, other blocks schematic | 0 | 0 | 0 | 0.002839 | 0 |  | 0 | -100.0 % |
| latch | us | at most 20 | extracted gm_core, other blocks schematic | 1.646 | 1.901 | 2.033 | 1.297 | 1.339 |  | 2.033 | 89.8 % |
| x_margin | V | at least 0.02 | schematic | 0.06947 | 0.06881 | 0.03071 | 0.102 | 0.06089 |  | 0.03071 | 53.6 % |
| z_margin | V | at least 0.02 | schematic | 0.3518 | 0.07737 | 0.3097 | 0.4199 | 0.6547 |  | 0.07737 | 286.8 % |
| gm_series |  | 0.9 to 1.1 | schematic | 1.016 | 1.027 | 1.03 | 1.013 | 1.017 |  | 1.03 | 6.4 % |
| switch_corner | MHz | at least 200 | schematic | 1931 | 782.2 | 998.5 | 2568 | 1934 |  | 782.2 | 291.1 % |
| vc_follow | mV | at most 2 | schematic | 0.03857 | 0.02664 | 0.04959 | 0.03293 | 0.0581 |  | 0.0581 | 97.1 % |
| vc_dc_follow | mV | at most 5 | extracted gm_core, other blocks schematic | 0.03877 | 0.02734 | 0.05009 | 0.03293 | 0.05753 |  | 0.05753 | 98.8 % |
| ripple_incm_high | dB | at most 0.5 | extracted gm_core, other blocks schematic | 0.3366 | 0.335 | 0.3678 | 0.5025 | 0.3563 |  | 0.5025 | -0.5 % |
| ripple_incm_low | dB | at most 0.5 | extracted gm_core, other blocks schematic | 0.3737 | 0.3558 | 0.4337 | 0.4892 | 0.3666 |  | 0.4892 | 2.2 % |
| function_incm_high | dB | -1 to 1 | extracted gm_core, other blocks schematic | -0.3624 | -0.2235 | -0.6289 | -0.2776 | -0.4686 |  | -0.6289 | 37.1 % |
| function_incm_low | dB | -1 to 1 | extracted gm_core, other blocks schematic | -0.2133 | -0.1707 | -0.04465 | -0.2754 | -0.2585 |  | -0.2754 | 72.5 % |
| tuning_iref | V | 0.4 to 1.2 | extracted gm_core, other blocks schematic |  |  |  |  |  | ss_hot iref_scale=0.9 0.6605; ss_hot iref_scale=1.1 0.7355; ff_cold iref_scale=0.9 0.8261; ff_cold iref_scale=1.1 0.8542 | 0.8542 | 28.8 % |
| ripple_iref | dB | at most 0.5 | extracted gm_core, other blocks schematic |  |  |  |  |  | tt iref_scale=0.9 0.3492; tt iref_scale=1.1 0.359; ss_cold iref_scale=0.9 0.3431; ss_cold iref_scale=1.1 0.344; ss_hot iref_scale=0.9 0.4171; ss_hot iref_scale=1.1 0.5525; ff_cold iref_scale=0.9 0.5143; ff_cold iref_scale=1.1 0.5105; ff_hot iref_scale=0.9 0.3691; ff_hot iref_scale=1.1 0.3543 | 0.5525 | -10.5 % |
| im3_sum | dBc | at most -40 | extracted gm_core, other blocks schematic | -43.43 | -42.26 | -46.76 | -40.13 | -44.95 |  | -40.13 | 0.3 % |
| even_order | dBc | at most -60 | extracted gm_core, other blocks schematic | -80.25 | -79.62 | -83.9 | -78.43 | -80.3 |  | -78.43 | 30.7 % |
| cm_hold | mV | at most 20 | extracted gm_core, other blocks schematic | 0.1397 | 0.07058 | 0.1959 | 76.97 | 5.32 |  | 76.97 | -284.9 % |
| pm_cm_cross | deg | at least 50 | schematic |  |  |  |  |  | tt temp=-20 vdd=1.71 51.93; tt temp=-20 vdd=1.89 52.58; tt temp=85 vdd=1.71 51.29; tt temp=85 vdd=1.89 52.17; ss_cold temp=-20 vdd=1.71 54.93; ss_cold temp=-20 vdd=1.89 55.5; ss_cold temp=85 vdd=1.71 54.11; ss_cold temp=85 vdd=1.89 55.25; ff_cold temp=-20 vdd=1.71 48.07; ff_cold temp=-20 vdd=1.89 48.88; ff_cold temp=85 vdd=1.71 45.49; ff_cold temp=85 vdd=1.89 46.39 | 45.49 | -9.0 % |
| pm_bias | deg | at least 50 | extracted gm_core, other blocks schematic | 57.42 | 57.36 | 61.48 | 54.32 | 58.5 |  | 54.32 | 8.6 % |
| bias_ring | mV | at most 1 | extracted gm_core, other blocks schematic | 84.24 | 229.2 | 89.2 | 88.66 | 31.59 |  | 229.2 | -22822.3 % |
| pm_vcbi | deg | at least 50 | extracted gm_core, other blocks schematic | 91.79 | 92.23 | 91.85 | 91.61 | 91.31 |  | 91.31 | 82.6 % |
| vcbi_follow | mV | at most 10 | extracted gm_core, other blocks schematic | 0.7482 | 2.256 | 0.9384 | 0.6169 | 0.8224 |  | 2.256 | 77.4 % |
| bank_step | % | 1.9 to 2.1 | schematic | 1.982 |  |  |  |  |  | 1.982 | 4.3 % |
| bank_step_spread | % | at most 5 | schematic | 2.309 | 1.795 | 2.097 | 3.407 | 3.332 |  | 3.407 | 31.9 % |
| code_monotonic |  | at least 1 | extracted gm_core, other blocks schematic | 1 | 1 | 1 | 1 | 1 |  | 1 | -0.0 % |

The run took 1136 s (18 min 56 s) on 8 cores from `make test` to the last verdict, as
`.ci/run` printed it, and exited 0. The CPU time of each bench in that run is given below
(`design/cpu_table.py`).

| bench | runs | CPU (s) | per run (s) |
|---|---|---|---|
| offset | 30 | 1281 | 43 |
| tone | 5 | 1266 | 253 |
| twotone | 5 | 755 | 151 |
| cmloop | 17 | 593 | 35 |
| ac | 15 | 575 | 38 |
| startup | 5 | 341 | 68 |
| latch | 5 | 229 | 46 |
| biasring | 5 | 228 | 46 |
| codesweep | 5 | 165 | 33 |
| vcbiloop | 5 | 128 | 26 |
| noise | 5 | 127 | 25 |
| vcloop | 5 | 83 | 17 |
| biasloop | 5 | 36 | 7 |
| power | 1 | 30 | 30 |
| capbank | 5 | 9 | 2 |
| headroom | 5 | 8 | 2 |
| tcell_gm | 5 | 7 | 1 |
| vcfollow | 5 | 6 | 1 |
| all | 133 | 5868 | |

The datasheet is doc/datasheet.rst, with its characteristics tables and plots generated from
the same run and from `make curves` on its commit (`make datasheet`), and doc/crossings.rst
holds the crossing corners of `make crossings`, run on the commit "Ripple row at both ends of
the iref range", whose cells differ from the present ones in the unit sizes, the CMFB layout
and the vcbufi degeneration.

## 3. Use

Two commands do the whole set-up on a fresh machine with the PDK, ngspice and signoff
installed. `make run` builds the Python environment and simulates the filter at the typical
corner, printing its figures. It exits non-zero whenever one of the rows it prints misses,
today the notch row of signoff/pending, after printing every figure (tried from a fresh clone
with an empty HOME). `make test` runs the tests of the measurement package and then
`signoff run signoff/yamgmc.toml`, every bench at every corner.

| target | action |
|---|---|
| `make run` | ac, tone, twotone, noise and power at tt, with their figures |
| `make test` | builds the gm_core GDS, runs pytest, then the whole sign-off of the filter and of gm_core |
| `make gmid` | gm/ID tables of the kit's MOS flavours into build/gmid/ |
| `make code` | node capacitors from the extracted unit pins, then the code search at tt, written to benches/code.sp |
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
| `make crossings` | each block's shortest bench, ac, startup, twotone and noise at ten crossing corners, outside CI, written to doc/crossings.rst |
| `make mismatch` | the offset bench over 200 mismatch samples at tt, outside CI, written to doc/mismatch.rst |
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
