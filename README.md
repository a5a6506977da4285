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
on commit 17bd158 ("CMFB: short dead-zone source, 0.7 I1 trim top and the full low clamp at a
0.7 reference"), printed by `design/results_table.py` from its
`build/signoff/yamgmc/spec`. The netlist column names what each row simulates: the extracted
gm_core (Magic, fingers merged, `make extract`) with bias, vcbuf, vcbufi and capbank on their
schematics, the schematic alone, or the model, logic or flow. The margin column gives the
worst figure's distance from its limit in percent of the limit. The code is 9, from the code
search named in benches/code.sp. The run ended `SIGNOFF OPEN`: notch, ripple_iref and
bias_ring miss and stand in signoff/pending with their reasons, and every planted fault was
caught. The gm_core configuration ended `SIGNOFF PASS` (DRC in KLayout and Magic, LVS, pex,
gm_5mhz and its layout fault) with a core area of 114820 µm². The offset over 200 mismatch
samples outside CI is 2.357 mV (`make mismatch`, doc/mismatch.rst, on the commit that it
names, before the CMFB nets were jumpered, P1 went from 640 to 800 µm and the CMFB and low
clamp took their present sizes). signoff notes that an operating point of
cmloop came from ngspice's transient fallback: that is the Vc search solving its points by the
transient alone at tt and ff with 1.71 V and -20 °C, where the node common modes settle 1.5 to
2.9 mV below vcm, as at tt (2.6 to 3.8 mV below; doc/notes.rst 4.17). cmloop loads its schematic units with the
extraction's wire loads and keeps the extraction's couplings between nets of one subcircuit
(doc/notes.rst 1.37).

| row | unit | limit | netlist | tt | ss_cold | ss_hot | ff_cold | ff_hot | other | worst | margin |
|---|---|---|---|---|---|---|---|---|---|---|---|
| edge | MHz | 4.85 to 5.15 | extracted gm_core, other blocks schematic | 5.003 | 5.011 | 5.008 | 4.99 | 4.992 |  | 5.011 | 2.7 % |
| tuning | V | 0.4 to 1.2 | extracted gm_core, other blocks schematic | 0.7886 | 0.8042 | 0.698 | 0.8464 | 0.7667 |  | 0.8464 | 29.5 % |
| offset | mV | sigma at most 3 | extracted gm_core, other blocks schematic |  |  |  |  |  | tt sigma of 30 samples 2.116 | 2.116 | 29.5 % |
| im3 | dBc | at most -40 | extracted gm_core, other blocks schematic | -48.25 | -46.43 | -54.35 | -42.96 | -49.27 |  | -42.96 | 7.4 % |
| noise | uVrms | at most 200 | extracted gm_core, other blocks schematic | 170.1 | 149.3 | 165 | 173.1 | 192.1 |  | 192.1 | 3.9 % |
| stopband | dB | at least 30 | extracted gm_core, other blocks schematic | 34.31 | 33.77 | 33.31 | 34.01 | 34.5 |  | 33.31 | 11.0 % |
| pm_vc | deg | at least 50 | extracted gm_core, other blocks schematic | 80.06 | 80.71 | 81.1 | 78.01 | 77.05 |  | 77.05 | 54.1 % |
| pm_cm | deg | at least 50 | schematic | 57.93 | 60.02 | 56.51 | 54.99 | 53.65 |  | 53.65 | 7.3 % |
| power | mW | at most 5.5 | extracted gm_core, other blocks schematic | 5.203 |  |  |  |  |  | 5.203 | 5.4 % |
| function_tt | dB | -1 to 1 | extracted gm_core, other blocks schematic | -0.4494 |  |  |  |  |  | -0.4494 | 55.1 % |
| function | dB | -1 to 1 | extracted gm_core, other blocks schematic | -0.4494 | -0.3832 | -0.5021 | -0.5331 | -0.4911 |  | -0.5331 | 46.7 % |
| startup | us | at most 20 | extracted gm_core, other blocks schematic | 1.875 | 2.916 | 2.631 | 1.746 | 1.904 |  | 2.916 | 85.4 % |
| model_edge | % | at most 2 | model (gm_unit), against the extracted gm_core filter | 1.562 | 1.624 | 1.415 | 1 | 1.686 |  | 1.686 | 15.7 % |
| logic_bench |  | at most 0 | RTL in Icarus | 0 |  |  |  |  |  | 0 | 0 |
| logic_setup | ns | at least 0 | routed netlist (OpenROAD) | 26.32 |  |  |  |  |  | 26.32 | 26.32 ns |
| logic_hold | ns | at least 0 | routed netlist (OpenROAD) | 0.2191 |  |  |  |  |  | 0.2191 | 0.2191 ns |
| logic_route |  | at most 0 | routed netlist (OpenROAD) | 0 |  |  |  |  |  | 0 | 0 |
| im3_stretch | dBc | at most -50 | extracted gm_core, other blocks schematic | -48.25 | -46.43 | -54.35 | -42.96 | -49.27 |  | -42.96 | -14.1 % (stretch) |
| sfdr_model | dB | at least 50 | model (gm_unit), against the extracted gm_core filter | 43.55 | 42.09 | 48.71 | 41.27 | 45.08 |  | 41.27 | -17.5 % (stretch) |
| ripple | dB | at most 0.5 | extracted gm_core, other blocks schematic | 0.3555 | 0.3423 | 0.4121 | 0.4568 | 0.3611 |  | 0.4568 | 8.6 % |
| notch | dB | at least 3 | extracted gm_core, other blocks schematic | 0 | 0 | 0 | 0.0125 | 0.0001296 |  | 0 | -100.0 % |
| latch | us | at most 20 | extracted gm_core, other blocks schematic | 1.604 | 1.859 | 1.891 | 1.269 | 1.337 |  | 1.891 | 90.5 % |
| x_margin | V | at least 0.02 | schematic | 0.06922 | 0.06881 | 0.03048 | 0.1022 | 0.061 |  | 0.03048 | 52.4 % |
| z_margin | V | at least 0.02 | schematic | 0.3521 | 0.07728 | 0.3101 | 0.4196 | 0.6546 |  | 0.07728 | 286.4 % |
| gm_series |  | 0.9 to 1.1 | schematic | 1.016 | 1.027 | 1.03 | 1.013 | 1.017 |  | 1.03 | 6.4 % |
| switch_corner | MHz | at least 200 | schematic | 1925 | 783.6 | 1001 | 2553 | 1923 |  | 783.6 | 291.8 % |
| vc_follow | mV | at most 2 | schematic | 0.03857 | 0.02664 | 0.04959 | 0.03293 | 0.0581 |  | 0.0581 | 97.1 % |
| vc_dc_follow | mV | at most 5 | extracted gm_core, other blocks schematic | 0.03877 | 0.02734 | 0.05009 | 0.03293 | 0.05753 |  | 0.05753 | 98.8 % |
| ripple_incm_high | dB | at most 0.5 | extracted gm_core, other blocks schematic | 0.3368 | 0.334 | 0.3554 | 0.4692 | 0.357 |  | 0.4692 | 6.2 % |
| ripple_incm_low | dB | at most 0.5 | extracted gm_core, other blocks schematic | 0.396 | 0.3853 | 0.4178 | 0.4593 | 0.3685 |  | 0.4593 | 8.1 % |
| function_incm_high | dB | -1 to 1 | extracted gm_core, other blocks schematic | -0.4778 | -0.3401 | -0.6852 | -0.5147 | -0.558 |  | -0.6852 | 31.5 % |
| function_incm_low | dB | -1 to 1 | extracted gm_core, other blocks schematic | -0.3295 | -0.2815 | -0.06299 | -0.517 | -0.349 |  | -0.517 | 48.3 % |
| tuning_iref | V | 0.4 to 1.2 | extracted gm_core, other blocks schematic |  |  |  |  |  | ss_hot iref_scale=0.9 0.648; ss_hot iref_scale=1.1 0.7308; ff_cold iref_scale=0.9 0.8292; ff_cold iref_scale=1.1 0.8589 | 0.8589 | 28.4 % |
| ripple_iref | dB | at most 0.5 | extracted gm_core, other blocks schematic |  |  |  |  |  | tt iref_scale=0.9 0.3499; tt iref_scale=1.1 0.3872; ss_cold iref_scale=0.9 0.3465; ss_cold iref_scale=1.1 0.3488; ss_hot iref_scale=0.9 0.4814; ss_hot iref_scale=1.1 0.5715; ff_cold iref_scale=0.9 0.4753; ff_cold iref_scale=1.1 0.478; ff_hot iref_scale=0.9 0.3705; ff_hot iref_scale=1.1 0.3551 | 0.5715 | -14.3 % |
| im3_sum | dBc | at most -40 | extracted gm_core, other blocks schematic | -43.63 | -42.37 | -46.92 | -40.58 | -45.5 |  | -40.58 | 1.5 % |
| even_order | dBc | at most -60 | extracted gm_core, other blocks schematic | -77.91 | -77.2 | -83.26 | -74.78 | -78.7 |  | -74.78 | 24.6 % |
| cm_hold | mV | at most 20 | extracted gm_core, other blocks schematic | 0.7473 | 0.02495 | 0.2345 | 0.5294 | 1.176 |  | 1.176 | 94.1 % |
| pm_cm_cross | deg | at least 50 | schematic |  |  |  |  |  | tt temp=-20 vdd=1.71 57.52; tt temp=-20 vdd=1.89 58.17; tt temp=85 vdd=1.71 55.49; tt temp=85 vdd=1.89 56.98; ss_cold temp=-20 vdd=1.71 60.02; ss_cold temp=-20 vdd=1.89 60.7; ss_cold temp=85 vdd=1.71 56.51; ss_cold temp=85 vdd=1.89 58.39; ff_cold temp=-20 vdd=1.71 54.23; ff_cold temp=-20 vdd=1.89 54.99; ff_cold temp=85 vdd=1.71 52.07; ff_cold temp=85 vdd=1.89 53.65 | 52.07 | 4.1 % |
| pm_bias | deg | at least 50 | extracted gm_core, other blocks schematic | 57.42 | 57.36 | 61.47 | 54.31 | 58.48 |  | 54.31 | 8.6 % |
| bias_ring | mV | at most 1 | extracted gm_core, other blocks schematic | 46.25 | 156.4 | 49.79 | 48.45 | 11.63 |  | 156.4 | -15543.7 % |
| pm_vcbi | deg | at least 50 | extracted gm_core, other blocks schematic | 91.74 | 92.23 | 91.84 | 91.59 | 91.3 |  | 91.3 | 82.6 % |
| vcbi_follow | mV | at most 10 | extracted gm_core, other blocks schematic | 0.7482 | 2.256 | 0.9385 | 0.6169 | 0.8224 |  | 2.256 | 77.4 % |
| bank_step | % | 1.9 to 2.1 | schematic | 1.983 |  |  |  |  |  | 1.983 | 4.4 % |
| bank_step_spread | % | at most 5 | schematic | 2.245 | 1.712 | 2.201 | 3.281 | 3.205 |  | 3.281 | 34.4 % |
| code_monotonic |  | at least 1 | extracted gm_core, other blocks schematic | 1 | 1 | 1 | 1 | 1 |  | 1 | -0.0 % |

The run of 17bd158 took 2635 s on 8 cores, with the sweeps of `make curves` on the same machine
for its first 26 minutes. A later clean-clone run of `.ci/run` on commit 7180890, which changes
only comments and notes since, gave the same figures and verdicts, took 3083 s (51 min
23 s) from `make test` to the last verdict as it printed, with `make run` from another
fresh clone on the same machine for its first 13 minutes, and exited 0. The CPU time of each
bench in that later run is given below (`design/cpu_table.py`).

| bench | runs | CPU (s) | per run (s) |
|---|---|---|---|
| tone | 5 | 2848 | 570 |
| offset | 30 | 2603 | 87 |
| cmloop | 17 | 2568 | 151 |
| twotone | 5 | 1853 | 371 |
| ac | 15 | 1307 | 87 |
| startup | 5 | 741 | 148 |
| biasring | 5 | 552 | 110 |
| latch | 5 | 489 | 98 |
| codesweep | 5 | 318 | 64 |
| vcbiloop | 5 | 301 | 60 |
| noise | 5 | 236 | 47 |
| vcloop | 5 | 184 | 37 |
| biasloop | 5 | 79 | 16 |
| power | 1 | 77 | 77 |
| capbank | 5 | 16 | 3 |
| vcfollow | 5 | 13 | 3 |
| headroom | 5 | 11 | 2 |
| tcell_gm | 5 | 11 | 2 |
| all | 133 | 14208 | |

The datasheet is doc/datasheet.rst, with its characteristics tables and plots generated from
the same run and from `make curves` on its commit (`make datasheet`), and doc/crossings.rst
holds the crossing corners of `make crossings`, run on the commit "Ripple row at both ends of
the iref range", whose cells differ from the present ones in the unit, CMFB and low clamp
sizes, the CMFB layout and the vcbufi degeneration.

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
