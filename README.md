<!-- ------------------------------------------------------------------------
  README.md  yamgmc tunable elliptic Gm-C low-pass filter
------------------------------------------------------------------------- -->

# yamgmc

yamgmc is a third-order elliptic Gm-C low-pass channel filter for the zero-IF baseband of a
low-power receiver, at transistor level on the SKY130 PDK. Its -3 dB edge is 5.0 MHz, held
within 3% at every corner from 1.71 to 1.89 V and -20 to 85 °C by one control voltage Vc on
the composite-II transconductors, with 0.5 dB passband ripple and a transmission zero near
15 MHz. A 4-bit capacitor code is chosen once at the typical corner.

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
 vc --> vcbuf --> vcb (all P1 gates)      iref --> bias --> bn, bp, bl, bc
 code[3:0] --> three capbank (C1, CL, C3)
```

The blocks are listed in the table below, one SPICE subcircuit a file in cells/.

| block | file | contents |
|---|---|---|
| tcell | cells/tcell.spice | composite-II transconductor, N1, N2, P1, P2 per half, IB sink and source, cascoded PMOS loads with a CMFB trim part |
| cmfb | cells/cmfb.spice | resistive sense with a capacitor across each Rcm, single-stage trim amplifier |
| gm_core | cells/gm_core.spice | one tcell, its cmfb and the common-mode clamps (the layout core) |
| bias | cells/bias.spice | cascode mirror from iref and the replica composite half that sets the load current |
| vcbuf | cells/vcbuf.spice | two-stage Miller follower from vc to the vcb line of all sixteen P1 gates |
| capbank | cells/capbank.spice | 4-bit binary cap_mim_m3_1 bank with LVT transmission gates and code inverters |
| yamgmc | cells/yamgmc.spice | the top: eight gm_core, three capbank, fixed MIM, C2, bias and vcbuf |

The top-level ports are listed below.

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V |
| inp, inn | input | differential input, common mode at vcm |
| outp, outn | output | differential output, 0.5 pF per side |
| vc | input | tuning voltage, 0.4 to 1.2 V, high impedance |
| vcm | input | common-mode reference, 0.875 V, gate load only |
| iref | input | 10 µA sunk into the bias block |
| code3 to code0 | input | capacitor code, static CMOS levels |

## 2. Results

RESULTS_HERE

## 3. Use

Two commands do the whole set-up on a fresh machine with the PDK, ngspice and signoff
installed. `make run` builds the Python environment and simulates the filter at the typical
corner, printing its figures. `make test` runs the tests of the measurement package and then
`signoff run signoff/yamgmc.toml`, every bench at every corner.

| target | action |
|---|---|
| `make run` | ac, tone, twotone, noise and power at tt, with their figures |
| `make test` | pytest, then the whole sign-off |
| `make gmid` | gm/ID tables of the kit's MOS flavours into build/gmid/ |
| `make code` | capacitor code search at tt, written to benches/code.sp |
| `make decks` | regenerates benches/cmloop.sp from the cells |
| `make sweep` | the filter benches at every corner, outside CI |

signoff is a tool that the project needs and does not contain. It runs the benches at each
corner and holds every figure to the specification's limits. Its last line is the verdict,
and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is
listed in signoff/pending, which CI prints, with the reason for each row.

## 4. Layout of the project

| folder | contents |
|---|---|
| cells/ | one block a file, hand-written SPICE |
| benches/ | plain ngspice decks, one per figure group |
| design/ | gm/ID sweep, sizing scripts, ladder synthesis, code search, bench generator |
| yamgmc/ | Python measurement package (raw files, edge, stopband, ripple, IM3, settling) |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | pytest, with the project's own inputs in tests/cases/ |
| doc/ | design review table and design notes |
