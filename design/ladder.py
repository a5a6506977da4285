#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# ladder.py  elliptic ladder synthesis and node capacitances
# ----------------------------------------------------------------------------
"""Derive the doubly terminated ladder from an elliptic prototype with 0.25 dB
of ripple and its zero at 3.0 times the -3 dB edge, check the Gm-C
simulation of it with non-ideal units, and size every MIM of the top from the
unit pin capacitances that design/unit_caps.py measures.  With --write the
parameter block of cells/yamgmc.spice is rewritten.

    build/venv/bin/python design/ladder.py [--write] [--fast]
"""

import argparse
import math
import re
from pathlib import Path

import numpy as np
from scipy import optimize, signal

import unit_caps

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "cells" / "yamgmc.spice"

# ----------------------------------------------------------------------------
# Filter and unit
# ----------------------------------------------------------------------------
ORDER       = 3
RIPPLE_DB   = 0.25
ZERO_RATIO  = 3.0           # transmission zero over the -3 dB edge
GM          = 130e-6        # unit gm after tuning (S)
EDGE_HZ     = 5.0e6         # -3 dB edge
LOAD_PF     = 0.5           # bench load on each output
STOP_BAND   = (15e6, 100e6)
WIRE_PF     = 0.05          # routing of one node, per side
UNIT_VCB    = 0.73          # vcb of the pin capacitance run

# Unit outputs and inputs on each node (Gin is two units).
NODE_PINS = {1: (4, 2), 2: (2, 2), 3: (2, 2)}

# Common-mode MIM per side to vss at the middle code, and the fixed pieces that
# draw it. It slows the CMFB loops to a crossover near 20 MHz. The N1 gate sits
# on a source that follows it in common mode, so the grown input pins load a
# node's common mode far less than its difference. Node 2 takes the most that
# its cells leave room for, since with less pm_cm fell to 43.7 deg at ff_hot.
# Node 1 has room for no more than it holds, and its loop keeps 64 deg.
CM_PF     = {1: 1.75, 2: 2.45, 3: 0.72}
CM_PIECES = {1: 2, 2: 2, 3: 1}

# Unit gm*Rout with its Rcm pair at each corner, from the tcell_gm bench.
CORNER_GAIN = {"tt": 65.5, "ss_cold": 70.0, "ss_hot": 65.9, "ff_cold": 62.0, "ff_hot": 55.8}

# Lag network studied against the unit's phase lead (pF per side).
LAG_PF = 0.25

# Drawn node 2 lag, a res_high_po_0p69 per side into the inputs of G21 and G23
# (1.72 kOhm at tt). With the larger unit the ends of the iref range at ss_hot
# pull the lag apart (longer at iref 10% low, shorter at 10% high), and 2.3 um
# balances them (design/lagsweep.toml).
NODE2_LAG_UM = 2.30

# Fixed p-n MIM of a node, drawn as equal squares in alternating orientation.
FIXED_PIECES = 4

# Bank span, 16 binary codes of 2% of the whole per-side capacitance from 0.85.
BANK_FLOOR = 0.85
BANK_STEP  = 0.02
BANK_CODES = 16

# From benches/capbank.sp at tt, per bank: code-0 capacitance and mean step,
# each over the drawn per-side LSB (switch junctions and plate loads).
BANK_ZERO_RATIO = {1: 0.431, 2: 0.441, 3: 0.677}
BANK_STEP_RATIO = {1: 1.005, 2: 1.011, 3: 1.074}

# Bank steps that the filter at tt needs beyond the pins' sum, measured by the
# code search (design/code_search.py): the edge of the drawn filter at the
# unit's 130 uS sits above the ladder's. The fixed MIMs take the difference, so
# that the search lands at the bank's centre.
CODE_CAL = 2.7

# Transmission-gate NMOS and vss switch width per fF of the switched MIM, for
# a branch corner near 500 MHz at ss_cold.
TG_UM_PER_FF     = 0.06
SWITCH_UM_PER_FF = 0.01

# cap_mim_m3_1 in the kit: C = ca * (w + dw) * (l + dw), at least 1.0 um a side
MIM_FF_PER_UM2 = 2.0
MIM_DW_UM      = 0.15
MIM_MIN_UM     = 1.0


# ----------------------------------------------------------------------------
# Prototype and ladder
# ----------------------------------------------------------------------------
def elliptic(stop_db):
    zeros, poles, gain = signal.ellip(ORDER, RIPPLE_DB, stop_db, 1.0, analog=True, output="zpk")
    numerator = np.real(np.poly(zeros)) * gain
    denominator = np.real(np.poly(poles))
    return numerator, denominator


def edge_of(numerator, denominator):
    level = 10 ** (-3 / 20) * abs(np.polyval(numerator, 0) / np.polyval(denominator, 0))
    magnitude = lambda w: abs(np.polyval(numerator, 1j * w) / np.polyval(denominator, 1j * w)) - level
    return optimize.brentq(magnitude, 1.0, 2.0)


def stop_attenuation():
    """Stopband of the prototype whose zero lies ZERO_RATIO times above its -3 dB edge."""
    def error(stop_db):
        numerator, denominator = elliptic(stop_db)
        return math.sqrt(numerator[-1] / numerator[0]) / edge_of(numerator, denominator) - ZERO_RATIO

    return optimize.brentq(error, 25.0, 70.0, xtol=1e-9)


STOP_DB = stop_attenuation()


def prototype():
    zeros, poles, gain = signal.ellip(ORDER, RIPPLE_DB, STOP_DB, 1.0, analog=True, output="zpk")
    numerator = np.real(np.poly(zeros)) * gain
    denominator = np.real(np.poly(poles))
    return numerator, denominator


def synthesise():
    """Element values of the symmetric ladder C1, L2 || C2, C3 = C1 with Rs = RL = 1.

    With C1 = C3 = C the ladder's V3/Vs is
        L2 C2 (s^2 + 1/(L2 C2)) / [L2 C (C + 2 C2) s^3 + 2 L2 (C + C2) s^2 + (L2 + 2 C) s + 2]
    so the monic denominator d2, d1, d0 and the zero wz give
        L2 C = d2/d0 - 1/wz^2,  L2 + 2 C = 2 d1/d0,  C2 = 1/(wz^2 L2).
    The last coefficient and the gain of 1/2 are left over as checks.
    """
    numerator, denominator = prototype()
    wz2 = numerator[-1] / numerator[0]
    _, d2, d1, d0 = denominator / denominator[0]
    product = d2 / d0 - 1 / wz2
    total = 2 * d1 / d0
    roots = np.roots([1, -total, 2 * product])
    if np.any(np.abs(np.imag(roots)) > 1e-9):
        raise ValueError("the prototype has no real ladder")

    best = None
    for l2, two_c in (roots.real, roots.real[::-1]):
        c = two_c / 2
        c2 = 1 / (wz2 * l2)
        error = abs(2 / (l2 * c * (c + 2 * c2)) - d0) / d0
        if best is None or error < best[-1]:
            best = (c, l2, c2, error)
    c, l2, c2, error = best

    gain_error = abs(c2 / (c * (c + 2 * c2)) - 0.5 * numerator[0] / denominator[0])
    if error > 1e-9 or gain_error > 1e-9:
        raise ValueError(f"ladder does not reproduce the prototype ({error:.1e}, {gain_error:.1e})")
    return {"C1": c, "L2": l2, "C2": c2, "C3": c, "wz": math.sqrt(wz2)}


def prototype_edge():
    return edge_of(*prototype())


# ----------------------------------------------------------------------------
# Gm-C half circuit
# ----------------------------------------------------------------------------
def unit(s, gm, lead_deg, share):
    """Unit gm with a phase lead at 5 MHz.

    A capacitance across a share of the unit's series resistance 1/gm
    (1/gmP1 at z) gives 1/gm(s) = (1 - share)/gm + (share/gm)/(1 + s tau).
    """
    if lead_deg == 0:
        return gm * np.ones_like(s)
    w5 = 2 * np.pi * 5e6

    def phase(tau):
        z = (1 - share) + share / (1 + 1j * w5 * tau)
        return -math.degrees(np.angle(z)) - lead_deg

    tau = optimize.brentq(phase, 1e-15, 1 / (w5 * math.sqrt(1 - share)))
    return gm / ((1 - share) + share / (1 + s * tau))


def response(freq, caps, gm=GM, gain=math.inf, lead_deg=0.0, share=0.3, lag=None):
    """V3/Vin of the ladder with per-side caps (F) c1, cl, c3, c2.

    lag = (R, C) puts R from node 2 to a node 2' with C to ground, and feeds
    G21 and G23 from node 2'.
    """
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    g = unit(s, gm, lead_deg, share)
    go = gm / gain
    zero = np.zeros_like(s)
    c1, cl, c3, c2 = caps
    if lag is None:
        rows = [[s * (c1 + c2) + g + go, g, -s * c2],
                [-g, s * cl + go, g],
                [-s * c2, -g, s * (c3 + c2) + g + go]]
    else:
        gr = 1 / lag[0] + zero
        rows = [[s * (c1 + c2) + g + go, zero, -s * c2, g],
                [-g, s * cl + go + gr, g, -gr],
                [-s * c2, zero, s * (c3 + c2) + g + go, -g],
                [zero, -gr, zero, gr + s * lag[1]]]
    matrix = np.stack([np.stack(row, axis=1) for row in rows], axis=1)
    drive = np.zeros((len(s), len(rows), 1), dtype=complex)
    drive[:, 0, 0] = 2 * g
    return np.linalg.solve(matrix, drive)[:, 2, 0]


def figures(caps, ripple_hz, **unit_options):
    """-3 dB edge, passband ripple, worst stopband attenuation and DC gain in dB."""
    reference = 20 * np.log10(abs(response([1e3], caps, **unit_options)[0]))

    def drop(f):
        return 20 * np.log10(abs(response([f], caps, **unit_options)[0])) - reference + 3

    grid = np.linspace(1e5, 14e6, 300)
    level = 20 * np.log10(np.abs(response(grid, caps, **unit_options))) - reference + 3
    crossing = np.nonzero(level < 0)[0][0]
    edge = optimize.brentq(drop, grid[crossing - 1], grid[crossing], xtol=1.0)

    passband = 20 * np.log10(np.abs(response(np.linspace(1e3, ripple_hz, 400), caps, **unit_options)))
    stopband = 20 * np.log10(np.abs(response(np.geomspace(*STOP_BAND, 600), caps, **unit_options)))
    return {"edge": edge, "ripple": passband.max() - passband.min(),
            "stop": reference - stopband.max(), "dc": reference}


def retune(caps, ripple_hz, **unit_options):
    """Scale gm for a 5.0 MHz edge, as Vc does."""
    def error(scale):
        return figures(caps, ripple_hz, gm=GM * scale, **unit_options)["edge"] - EDGE_HZ

    scale = optimize.brentq(error, 0.5, 2.0, xtol=1e-6)
    return scale, figures(caps, ripple_hz, gm=GM * scale, **unit_options)


def passband_cost(caps, gm, ripple_hz, stop_floor, **unit_options):
    """Ripple plus penalties for an edge off 5.0 MHz and a stopband under the floor."""
    passband = 20 * np.log10(np.abs(response(np.linspace(1e3, ripple_hz, 120), caps, gm=gm, **unit_options)))
    stopband = 20 * np.log10(np.abs(response(np.geomspace(*STOP_BAND, 80), caps, gm=gm, **unit_options)))
    edge = 20 * np.log10(abs(response([EDGE_HZ], caps, gm=gm, **unit_options)[0])) - passband[0]
    stop = passband[0] - stopband.max()
    return passband.max() - passband.min() + 100 * (edge + 3) ** 2 + max(0.0, stop_floor - stop)


def predistort(caps, ripple_hz, stop_floor=40.0, **unit_options):
    """C1 = C3, CL and C2 factors and gm that give the least ripple."""
    def scaled(x):
        return (caps[0] * x[0], caps[1] * x[1], caps[2] * x[0], caps[3] * x[2])

    def cost(x):
        return passband_cost(scaled(x), GM * x[3], ripple_hz, stop_floor, **unit_options)

    best = None
    for start in ([1, 1, 1, 1], [0.9, 0.9, 1.2, 1.05], [1.1, 0.9, 1.4, 1.0]):
        result = optimize.minimize(cost, start, method="Nelder-Mead",
                                   options={"maxiter": 4000, "xatol": 1e-6, "fatol": 1e-8})
        if best is None or result.fun < best.fun:
            best = result
    factors = best.x[:3]
    scale, result_figures = retune(scaled(factors), ripple_hz, **unit_options)
    return factors, scale, result_figures


def lag_network(caps, ripple_hz, lag_c, stop_floor=40.0, **unit_options):
    """R of the node 2 lag network that gives the least ripple at C = lag_c per side."""
    reduced = (caps[0], caps[1] - lag_c, caps[2], caps[3])

    def cost(x):
        return passband_cost(reduced, GM * x[1], ripple_hz, stop_floor, lag=(x[0] * 1e3, lag_c), **unit_options)

    best = optimize.minimize(cost, [2.0, 1.0], method="Nelder-Mead",
                             options={"maxiter": 2000, "xatol": 1e-6, "fatol": 1e-8})
    resistance = best.x[0] * 1e3
    scale, result_figures = retune(reduced, ripple_hz, lag=(resistance, lag_c), **unit_options)
    return resistance, scale, result_figures


# ----------------------------------------------------------------------------
# Drawn capacitors
# ----------------------------------------------------------------------------
def mim_side(cap_pf):
    """Side of a square cap_mim_m3_1 of the given value, on a 0.01 um grid."""
    return round(math.sqrt(cap_pf * 1e3 / MIM_FF_PER_UM2) - MIM_DW_UM, 2)


def mim_value(side_um):
    return MIM_FF_PER_UM2 * (side_um + MIM_DW_UM) ** 2 / 1e3


MIM_MIN_PF = mim_value(MIM_MIN_UM)


def drawn(node_pf, pins):
    """Split each node's per-side capacitance into cells, fixed MIMs and bank.

    The bank step is BANK_STEP of the node's whole per-side capacitance, and
    code 0 leaves BANK_FLOOR of it. The step is shared between a vss pair,
    which counts once per side, and a p-n pair of half branches, which counts
    four times, in the ratio of the node's common-mode capacitance to what the
    cells leave, with every square at least the kit's minimum.
    """
    rows = {}
    for node, total in node_pf.items():
        outputs, inputs = NODE_PINS[node]
        cells = outputs * pins["out_pf"] + inputs * pins["in_pf"] + WIRE_PF
        if node == 3:
            cells += LOAD_PF

        step = BANK_STEP * total / BANK_STEP_RATIO[node]
        share = min(1.0, CM_PF[node] / (total - cells))
        vss_step = min(max(share * step, MIM_MIN_PF), step - 4 * MIM_MIN_PF)
        gnd_side = mim_side(vss_step)
        pn_side = mim_side((step - mim_value(gnd_side)) / 4)
        gnd_step = mim_value(gnd_side)
        pn_step = 4 * mim_value(pn_side)
        lsb = gnd_step + pn_step

        fixed = BANK_FLOOR * total + (CODE_CAL - BANK_ZERO_RATIO[node]) * lsb - cells
        cm_fixed = CM_PF[node] - (BANK_CODES - 1) / 2 * gnd_step
        pn_fixed = (fixed - cm_fixed) / 2
        if pn_fixed <= 0:
            raise SystemExit(f"node {node}: the cells and common-mode capacitance leave no p-n MIM")
        rows[node] = {"total": total, "cells": cells, "cm_fixed": cm_fixed, "pn_fixed": pn_fixed,
                      "cm_side": mim_side(cm_fixed / CM_PIECES[node]),
                      "fixed_side": mim_side(pn_fixed / FIXED_PIECES),
                      "lsb": lsb, "gnd_step": gnd_step, "pn_step": pn_step,
                      "gnd_side": gnd_side, "pn_side": pn_side,
                      "tg_w": round(max(0.42, TG_UM_PER_FF * mim_value(pn_side) * 1e3), 2),
                      "switch_w": round(max(0.42, SWITCH_UM_PER_FF * mim_value(gnd_side) * 1e3), 2)}
    return rows


def parameter_block(rows, c2_side, pins):
    """The .param lines of cells/yamgmc.spice."""
    names = {1: "c1", 2: "cl", 3: "c3"}
    lines = ["* Written by design/ladder.py --write from the unit pins that design/unit_caps.py",
             f"* measures on the extracted core ({pins['out_pf']:.3f} pF out, {pins['in_pf']:.3f} pF in, per side).",
             "* Per node: fixed p-n squares, common-mode squares to vss, and the bank's p-n",
             "* and vss unit squares with their switch widths (um)."]
    for node, row in rows.items():
        name = names[node]
        lines.append(f".param {name}_fixed_w = {row['fixed_side']:<6.2f} {name}_cm_w  = {row['cm_side']:<6.2f} "
                     f"{name}_pn_w = {row['pn_side']:<5.2f} {name}_gnd_w = {row['gnd_side']:<5.2f} "
                     f"{name}_tg_w = {row['tg_w']:<5.2f} {name}_sw_w = {row['switch_w']:<5.2f}")
        lines.append(f".param {name}_total = {row['total']:.4f}p")
    lines.append(f".param c2_w       = {c2_side:.2f}")
    lines.append(f".param lag2_l     = {NODE2_LAG_UM:.2f}")
    return "\n".join(line.rstrip() for line in lines) + "\n"


def write_top(block):
    text = TOP.read_text()
    pattern = re.compile(r"^\* Written by design/ladder\.py.*?(?=^\.subckt)", re.S | re.M)
    if not pattern.search(text):
        raise SystemExit("error: no generated parameter block in cells/yamgmc.spice")
    TOP.write_text(pattern.sub(block + "\n", text, count=1))


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--write", action="store_true", help="rewrite the parameters of cells/yamgmc.spice")
    parser.add_argument("--fast", action="store_true", help="skip the predistortion and lag studies")
    args = parser.parse_args()

    ladder = synthesise()
    w3 = prototype_edge()
    w0 = 2 * np.pi * EDGE_HZ / w3
    ripple_hz = w0 / (2 * np.pi)
    scale_pf = GM / w0 * 1e12

    print(f"Prototype ellip({ORDER}, {RIPPLE_DB} dB, {STOP_DB:.3f} dB), ladder with Rs = RL = 1, ripple edge 1 rad/s")
    for name in ("C1", "L2", "C2"):
        print(f"  {name:8s} {ladder[name]:9.5f}")
    print(f"  -3 dB at {w3:.4f} rad/s, zero at {ladder['wz']:.4f} rad/s ({ladder['wz'] / w3:.3f} times the edge)")
    print(f"  1 rad/s = 2 pi x {ripple_hz / 1e6:.3f} MHz for a {EDGE_HZ / 1e6:.1f} MHz edge")
    print(f"  ripple edge = -3 dB edge / {w3:.4f}")
    print()

    c1 = ladder["C1"] * scale_pf
    cl = ladder["L2"] * scale_pf
    c2 = ladder["C2"] * scale_pf
    caps = (c1 * 1e-12, cl * 1e-12, c1 * 1e-12, c2 * 1e-12)
    print(f"Per-side capacitance at gm = {GM * 1e6:.0f} uS (pF)")
    print(f"  node 1   {c1:6.3f}")
    print(f"  node 2   {cl:6.3f}")
    print(f"  node 3   {c1:6.3f}  ({c1 - LOAD_PF:.3f} plus the {LOAD_PF} pF load)")
    print(f"  C2       {c2:6.3f}  floating, 1p to 3p and 1n to 3n")
    print(f"  zero at {ladder['wz'] * ripple_hz / 1e6:.2f} MHz")
    print()

    ideal = figures(caps, ripple_hz)
    print("Ideal Gm-C ladder")
    print(f"  edge {ideal['edge'] / 1e6:.3f} MHz  ripple {ideal['ripple']:.3f} dB  "
          f"stopband {ideal['stop']:.2f} dB  dc {ideal['dc']:+.3f} dB")
    print()

    cases = [("lead 1.5 deg", {"lead_deg": 1.5}),
             ("lead 6 deg", {"lead_deg": 6.0}),
             ("gm*Rout 30", {"gain": 30.0}),
             ("lead 1.5 deg, gm*Rout 30", {"lead_deg": 1.5, "gain": 30.0})]
    measured = [(f"gm*Rout {gain} ({corner})", {"gain": gain}) for corner, gain in CORNER_GAIN.items()]
    print("Non-ideal units, gm retuned for a 5.0 MHz edge")
    print(f"  {'case':26s} {'gm':>6s} {'ripple':>7s} {'stop':>6s} {'dc':>7s}")
    for label, options in cases + measured:
        scale, result = retune(caps, ripple_hz, **options)
        print(f"  {label:26s} {scale:6.3f} {result['ripple']:7.3f} {result['stop']:6.2f} {result['dc']:+7.3f}")
    print()

    if not args.fast:
        # A lead makes the gyrator inductor lossy, which no set of node capacitors
        # can undo, so the capacitor predistortion is shown beside a lag network.
        print("Capacitor predistortion, least ripple with the stopband held at 40 dB")
        print(f"  {'case':26s} {'C1,3':>6s} {'CL':>6s} {'C2':>6s} {'gm':>6s} {'ripple':>7s} {'stop':>6s}")
        for label, options in cases:
            factors, scale, result = predistort(caps, ripple_hz, **options)
            print(f"  {label:26s} {factors[0]:6.3f} {factors[1]:6.3f} {factors[2]:6.3f} {scale:6.3f} "
                  f"{result['ripple']:7.3f} {result['stop']:6.2f}")
        print()

        print(f"Lag network on node 2: R per side to node 2', {LAG_PF} pF per side to ground there,")
        print("G21 and G23 fed from node 2', CL reduced by the same capacitance")
        print(f"  {'case':26s} {'R kohm':>7s} {'gm':>6s} {'ripple':>7s} {'stop':>6s}")
        for label, options in cases:
            resistance, scale, result = lag_network(caps, ripple_hz, LAG_PF * 1e-12, **options)
            print(f"  {label:26s} {resistance / 1e3:7.2f} {scale:6.3f} {result['ripple']:7.3f} {result['stop']:6.2f}")
        print()

    pins = unit_caps.measure(UNIT_VCB)
    rows = drawn({1: c1, 2: cl, 3: c1}, pins)
    print(f"Unit pins from design/unit_caps.py at vcb = {UNIT_VCB} V: output {pins['out_pf']:.3f} pF, "
          f"input {pins['in_pf']:.3f} pF per side")
    print("Drawn capacitance per side (pF) at the middle code, and MIM squares (um)")
    print(f"  {'node':5s} {'total':>7s} {'cells':>7s} {'cm':>7s} {'2 x p-n':>8s} {'LSB':>7s} {'vss LSB':>8s} "
          f"{'p-n sq':>7s} {'cm sq':>7s} {'bank pn':>8s} {'bank vss':>9s}")
    for node, row in rows.items():
        print(f"  {node:<5d} {row['total']:7.3f} {row['cells']:7.3f} {row['cm_fixed']:7.3f} "
              f"{2 * row['pn_fixed']:8.3f} {row['lsb']:7.4f} {row['gnd_step']:8.4f} "
              f"{row['fixed_side']:7.2f} {row['cm_side']:7.2f} {row['pn_side']:8.2f} {row['gnd_side']:9.2f}")
    c2_side = mim_side(c2)
    print(f"  C2    {c2:7.3f}  floating MIM of side {c2_side:.2f} um on each side")
    print()

    block = parameter_block(rows, c2_side, pins)
    print("SPICE parameters of cells/yamgmc.spice")
    print(block)
    small = [name for name, value in re.findall(r"(\w+_w)\s*=\s*([0-9.]+)", block)
             if not name.endswith(("tg_w", "sw_w")) and float(value) < MIM_MIN_UM]
    if small:
        raise SystemExit(f"error: MIM below {MIM_MIN_UM} um: {', '.join(small)}")
    if args.write:
        write_top(block)
        print(f"wrote {TOP.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
