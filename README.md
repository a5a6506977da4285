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
empty HOME (commit "Pending: ripple_iref, cm_hold, bias_ring and model_edge on the
offset-sized unit, with their figures and reasons; notes on the code and the node 2 lag"),
printed by `design/results_table.py` from its `build/signoff/yamgmc/spec`. The netlist column
names what each row simulates: the extracted gm_core (Magic, fingers merged, `make extract`)
with bias, vcbuf, vcbufi and capbank on their schematics, the schematic alone, or the model,
logic or flow. The margin column gives the worst figure's distance from its limit in percent
of the limit. The code is 8, from the code search named in benches/code.sp. The run ended
`SIGNOFF OPEN`: ripple_iref, cm_hold, bias_ring and model_edge miss on the offset-sized unit
and stand in signoff/pending with their reasons, with the planted fault that aims at
model_edge. The gm_core configuration ended `SIGNOFF PASS` (DRC in KLayout and Magic, LVS,
pex, gm_5mhz and its layout fault) with a core area of 122030 µm². The offset over 200
mismatch samples outside CI is 2.357 mV (`make mismatch`, doc/mismatch.rst, on the commit
that it names, before P1 went from 640 to 800 µm).

| row | unit | limit | netlist | tt | ss_cold | ss_hot | ff_cold | ff_hot | other | worst | margin |
|---|---|---|---|---|---|---|---|---|---|---|---|
| edge | MHz | 4.85 to 5.15 | extracted gm_core, other blocks schematic | 4.993 | 5.013 | 5.004 | 5.017 | 5.012 |  | 5.017 | 2.6 % |
| tuning | V | 0.4 to 1.2 | extracted gm_core, other blocks schematic | 0.7902 | 0.8058 | 0.7073 | 0.8417 | 0.7667 |  | 0.8417 | 29.9 % |
| offset | mV | sigma at most 3 | extracted gm_core, other blocks schematic |  |  |  |  |  | tt sigma of 30 samples 2.367 | 2.367 | 21.1 % |
| im3 | dBc | at most -40 | extracted gm_core, other blocks schematic | -48.12 | -46.3 | -54.13 | -42.89 | -49.59 |  | -42.89 | 7.2 % |
| noise | uVrms | at most 200 | extracted gm_core, other blocks schematic | 152.1 | 133.6 | 149 | 152.1 | 171.2 |  | 171.2 | 14.4 % |
| stopband | dB | at least 30 | extracted gm_core, other blocks schematic | 34.12 | 33.49 | 33.19 | 33.75 | 34.25 |  | 33.19 | 10.6 % |
| pm_vc | deg | at least 50 | extracted gm_core, other blocks schematic | 80.09 | 80.72 | 81.17 | 79.08 | 77.97 |  | 77.97 | 55.9 % |
| pm_cm | deg | at least 50 | schematic | 58.01 | 60.51 | 58.44 | 55.63 | 50.03 |  | 50.03 | 0.1 % |
| power | mW | at most 5.5 | extracted gm_core, other blocks schematic | 4.888 |  |  |  |  |  | 4.888 | 11.1 % |
| function_tt | dB | -1 to 1 | extracted gm_core, other blocks schematic | -0.3324 |  |  |  |  |  | -0.3324 | 66.8 % |
| function | dB | -1 to 1 | extracted gm_core, other blocks schematic | -0.3324 | -0.2685 | -0.4562 | -0.2941 | -0.4011 |  | -0.4562 | 54.4 % |
| startup | us | at most 20 | extracted gm_core, other blocks schematic | 3.087 | 3.849 | 4.179 | 2.406 | 2.29 |  | 4.179 | 79.1 % |
| model_edge | % | at most 2 | model (gm_unit), against the extracted gm_core filter | 1.985 | 2.068 | 1.644 | 1.59 | 2.058 |  | 2.068 | -3.4 % |
| logic_bench |  | at most 0 | RTL in Icarus | 0 |  |  |  |  |  | 0 | 0 |
| logic_setup | ns | at least 0 | routed netlist (OpenROAD) | 26.32 |  |  |  |  |  | 26.32 | 26.32 ns |
| logic_hold | ns | at least 0 | routed netlist (OpenROAD) | 0.1836 |  |  |  |  |  | 0.1836 | 0.1836 ns |
| logic_route |  | at most 0 | routed netlist (OpenROAD) | 0 |  |  |  |  |  | 0 | 0 |
| im3_stretch | dBc | at most -50 | extracted gm_core, other blocks schematic | -48.12 | -46.3 | -54.13 | -42.89 | -49.59 |  | -42.89 | -14.2 % (stretch) |
| sfdr_model | dB | at least 50 | model (gm_unit), against the extracted gm_core filter | 43.64 | 42.3 | 48.32 | 40.65 | 45.37 |  | 40.65 | -18.7 % (stretch) |
| ripple | dB | at most 0.5 | extracted gm_core, other blocks schematic | 0.3275 | 0.3067 | 0.4262 | 0.3974 | 0.27 |  | 0.4262 | 14.8 % |
| latch | us | at most 20 | extracted gm_core, other blocks schematic | 1.646 | 1.903 | 1.956 | 1.302 | 1.34 |  | 1.956 | 90.2 % |
| x_margin | V | at least 0.02 | schematic | 0.06947 | 0.06881 | 0.03071 | 0.102 | 0.06089 |  | 0.03071 | 53.6 % |
| z_margin | V | at least 0.02 | schematic | 0.3518 | 0.07737 | 0.3097 | 0.4199 | 0.6547 |  | 0.07737 | 286.8 % |
| gm_series |  | 0.9 to 1.1 | schematic | 1.016 | 1.027 | 1.03 | 1.013 | 1.017 |  | 1.03 | 6.4 % |
| switch_corner | MHz | at least 200 | schematic | 1939 | 780.8 | 996.1 | 2583 | 1946 |  | 780.8 | 290.4 % |
| vc_follow | mV | at most 2 | schematic | 0.03857 | 0.02664 | 0.04959 | 0.03293 | 0.0581 |  | 0.0581 | 97.1 % |
| vc_dc_follow | mV | at most 5 | extracted gm_core, other blocks schematic | 0.03877 | 0.02734 | 0.05009 | 0.03293 | 0.05753 |  | 0.05753 | 98.8 % |
| ripple_incm_high | dB | at most 0.5 | extracted gm_core, other blocks schematic | 0.305 | 0.2802 | 0.3682 | 0.4201 | 0.2794 |  | 0.4201 | 16.0 % |
| ripple_incm_low | dB | at most 0.5 | extracted gm_core, other blocks schematic | 0.3675 | 0.3531 | 0.4346 | 0.3942 | 0.2878 |  | 0.4346 | 13.1 % |
| function_incm_high | dB | -1 to 1 | extracted gm_core, other blocks schematic | -0.3604 | -0.2229 | -0.6227 | -0.2773 | -0.4684 |  | -0.6227 | 37.7 % |
| function_incm_low | dB | -1 to 1 | extracted gm_core, other blocks schematic | -0.2143 | -0.17 | -0.04613 | -0.2751 | -0.2583 |  | -0.2751 | 72.5 % |
| tuning_iref | V | 0.4 to 1.2 | extracted gm_core, other blocks schematic |  |  |  |  |  | ss_hot iref_scale=0.9 0.662; ss_hot iref_scale=1.1 0.737; ff_cold iref_scale=0.9 0.8261; ff_cold iref_scale=1.1 0.8542 | 0.8542 | 28.8 % |
| ripple_iref | dB | at most 0.5 | extracted gm_core, other blocks schematic |  |  |  |  |  | tt iref_scale=0.9 0.286; tt iref_scale=1.1 0.3592; ss_cold iref_scale=0.9 0.2946; ss_cold iref_scale=1.1 0.3194; ss_hot iref_scale=0.9 0.3255; ss_hot iref_scale=1.1 0.5489; ff_cold iref_scale=0.9 0.4285; ff_cold iref_scale=1.1 0.4155; ff_hot iref_scale=0.9 0.2919; ff_hot iref_scale=1.1 0.2851 | 0.5489 | -9.8 % |
| im3_sum | dBc | at most -40 | extracted gm_core, other blocks schematic | -43.44 | -42.3 | -46.91 | -40.06 | -45.09 |  | -40.06 | 0.2 % |
| even_order | dBc | at most -60 | extracted gm_core, other blocks schematic | -80.81 | -80.23 | -84.43 | -79.31 | -81.01 |  | -79.31 | 32.2 % |
| cm_hold | mV | at most 20 | extracted gm_core, other blocks schematic | 0.1299 | 0.07091 | 0.1869 | 102 | 5.341 |  | 102 | -410.0 % |
| pm_bias | deg | at least 50 | extracted gm_core, other blocks schematic | 57.51 | 57.43 | 61.56 | 54.38 | 58.57 |  | 54.38 | 8.8 % |
| bias_ring | mV | at most 1 | extracted gm_core, other blocks schematic | 85.43 | 228.2 | 90.48 | 89.79 | 32.59 |  | 228.2 | -22723.0 % |
| pm_vcbi | deg | at least 50 | extracted gm_core, other blocks schematic | 91.75 | 92.23 | 91.85 | 91.67 | 91.31 |  | 91.31 | 82.6 % |
| vcbi_follow | mV | at most 10 | extracted gm_core, other blocks schematic | 0.7482 | 2.256 | 0.9385 | 0.6169 | 0.8224 |  | 2.256 | 77.4 % |
| bank_step | % | 1.9 to 2.1 | schematic | 1.977 |  |  |  |  |  | 1.977 | 4.1 % |
| bank_step_spread | % | at most 5 | schematic | 2.542 | 1.996 | 1.879 | 3.652 | 3.579 |  | 3.652 | 27.0 % |
| code_monotonic |  | at least 1 | extracted gm_core, other blocks schematic | 1 | 1 | 1 | 1 | 1 |  | 1 | -0.0 % |

The run took 1291 s (21 min 31 s) on 8 cores from `make test` to the last verdict, as
`.ci/run` printed it. The CPU table below is from an earlier clean-clone run and was not
regenerated for the larger unit.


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
