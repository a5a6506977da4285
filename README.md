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

Every figure below was simulated on the schematic, since no layout is drawn yet, by the CI
run of 2026-12-23 (`.ci/run` on a clean clone, which calls `signoff run signoff/yamgmc.toml`).
A figure in bold is not met, and its row is listed in signoff/pending with the reason. The
locked rows come first, then the project's own.

| row | limit | unit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| edge | 4.85 to 5.15 | MHz | 5.000 | 5.001 | 5.000 | 5.002 | 5.003 |
| tuning (Vc) | 0.4 to 1.2 | V | 0.526 | 0.565 | 0.443 | 0.584 | 0.503 |
| **offset** | 3 at most (sigma of 30) | mV | **4.23** | | | | |
| im3 | -40 at most | dBc | -49.8 | -48.3 | -58.2 | -42.8 | -50.3 |
| **noise** | 200 at most | µVrms | 188.6 | 167.9 | 173.1 | **200.6** | **211.4** |
| stopband | 30 at least | dB | 41.2 | 41.0 | 40.8 | 41.4 | 41.3 |
| pm_vc | 50 at least | deg | 95.9 | 99.3 | 96.8 | 94.5 | 92.5 |
| pm_cm | 50 at least | deg | 64.8 | 67.1 | 61.5 | 62.8 | 59.2 |
| power | 5.5 at most | mW | 4.72 | | | | |
| function_tt, function | -1 to 1 | dB | -0.47 | -0.38 | -0.62 | -0.37 | -0.53 |
| startup | 20 at most | µs | 4.70 | 4.52 | 5.89 | 4.08 | 5.12 |
| **ripple** | 0.5 at most | dB | 0.490 | 0.479 | 0.494 | **0.544** | **0.503** |
| latch | 20 at most | µs | 0.55 | 0.76 | 0.89 | 0.61 | 0.70 |
| x_margin | 0.02 at least | V | 0.064 | 0.059 | 0.026 | 0.101 | 0.062 |
| z_margin | 0.02 at least | V | 0.51 | 0.22 | 0.45 | 0.60 | 0.81 |
| gm_series | 0.9 to 1.1 | | 1.051 | 1.059 | 1.077 | 1.041 | 1.069 |
| switch_corner | 200 at least | MHz | 5926 | 2291 | 3259 | 14347 | 12690 |
| vc_follow | 2 at most | mV | 0.039 | 0.027 | 0.050 | 0.033 | 0.058 |
| im3 stretch | -50 at most | dBc | -49.8 | -48.3 | -58.2 | -42.8 | -50.3 |

The model rows (model_edge, sfdr_model) and the code register's rows (logic_bench,
logic_setup, logic_hold, logic_route) are not built yet and stand in signoff/pending, as do
the drawn gm_core and the four planted faults. The stretch row of IM3 is printed and gates
nothing. The whole CI run took 11 minutes 40 seconds on 8 cores, 700 s of it in `make test`.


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
| benches/ | plain ngspice decks, one per figure group |
| layout/ | the gdstk script that draws gm_core and the script that plots it |
| design/ | gm/ID sweep, sizing scripts, ladder synthesis, code search, bench generator |
| yamgmc/ | Python measurement package (raw files, edge, stopband, ripple, IM3, settling) |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | pytest, with the project's own inputs in tests/cases/ |
| doc/ | design review table and design notes |
