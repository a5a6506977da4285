#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# ladder_corners.py  ladder response from corner unit admittances
# ----------------------------------------------------------------------------
"""Measure one extracted gm_core's two-port admittances and the drawn node
capacitors of cells/yamgmc.spice at every corner, and solve the ladder's
half circuit from them at the tuned Vc of each corner, without and with the
node 2 lag resistors.  --lag searches the lag resistance and --predistort the
node capacitor factors for the least worst-corner ripple.

    build/venv/bin/python design/ladder_corners.py [--lag] [--predistort]
"""

import argparse
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
from scipy import optimize

import ladder

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from yamgmc import measure  # noqa: E402

TOP = ROOT / "cells" / "yamgmc.spice"
CODE = ROOT / "benches" / "code.sp"
LIMITS = ROOT / "signoff" / "yamgmc.limits.toml"
OUT = ROOT / "build" / "ladder_corners"
CONFIG = OUT / "ladder_corners.toml"

EDGE_HZ        = 5.0e6
EDGE_TO_RIPPLE = 1.2349
LOAD_F         = 0.5e-12
SOURCE_OHM     = 500.0
VCM            = 0.875

# Tuned Vc of the ac bench at code 1, clean-clone run of 2026-12-23 (README
# section 2). The half circuit retunes gm for a 5.0 MHz edge from there.
TUNED_VC = {"tt": 0.7308, "ss_cold": 0.7573, "ss_hot": 0.6558, "ff_cold": 0.7839, "ff_hot": 0.7011}

# Units of cells/yamgmc.spice: input node, output node and the sign of the
# pair of crossings, node 0 being the source.
UNITS = [(0, 1, 1), (0, 1, 1), (1, 1, -1), (3, 3, -1), (1, 2, 1), (2, 1, -1), (2, 3, 1), (3, 2, -1)]

# Series resistor of the node 2 lag as drawn, read at each corner, and the
# wire load of node 2'
LAG_DEVICE = "sky130_fd_pr__res_high_po_0p69"
LAG_UM     = ladder.NODE2_LAG_UM
LAG_WIRE_F = 20e-15

# Predistortion bounds: gm may move 4% from the tuned Vc, where the
# admittances were read, and the 15 to 29 MHz stopband holds 38 dB.
GM_RANGE   = (0.97, 1.04)
STOP_FLOOR = 38.0

DECK = """yamgmc unit and node admittances
{params}
.param vcm={vcm}
vsupply  vdd   0  {{vdd}}
vground  vss   0  0
vref     vcm   0  {{vcm}}
{codes}

* ---------------------------------------------------------------- node capacitors
{passive}
vn1p  n1p   0  dc {vcm}  ac 0
vn1n  n1n   0  dc {vcm}  ac 0
vn2p  n2p   0  dc {vcm}  ac 0
vn2n  n2n   0  dc {vcm}  ac 0
vn3p  outp  0  dc {vcm}  ac 0
vn3n  outn  0  dc {vcm}  ac 0

* ---------------------------------------------------------------- one unit
iiref  vdd   iref  10u
riref  vdd   iref  20meg
vvcb   vcb   0     {vcb}
rivc   ivc   vss   60k
xbias  iref  vcm  vcb  bn  bp  bl  bc  ivc  vdd  vss  bias
vip    inp   0  dc {vcm}  ac 0
vin    inn   0  dc {vcm}  ac 0
vop    up    0  dc {vcm}  ac 0
von    un    0  dc {vcm}  ac 0
xunit  inp  inn  up  un  vcb  vcm  bn  bp  bl  bc  vdd  vss  gm_core

* ---------------------------------------------------------------- lag resistor
vlag   rlag  0  dc {vcm}
xlag   rlag  0  vss  {lag_device} l={lag_um}

.control
set num_threads=1
op
let lag_ohm = {vcm} / abs(i(vlag))
print lag_ohm
{runs}
.endc
.end
"""

RUN = """alter {p} acmag=0.5
alter {n} acmag=0.5
alter {n} acphase=180
ac dec 50 10k 30meg
wrdata {name}.txt {probes}
alter {p} acmag=0
alter {n} acmag=0
"""


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------
def corner_names():
    with open(LIMITS, "rb") as handle:
        return [corner["name"] for corner in tomllib.load(handle)["corner"]]


def code_levels():
    bits = dict(re.findall(r"(code[0-3])=([01])", CODE.read_text()))
    if len(bits) != 4:
        raise SystemExit(f"error: no code in {CODE.relative_to(ROOT)}")
    return "\n".join(f"v{name}  {name}  0  {{{bits[name]}*vdd}}" for name in sorted(bits, reverse=True))


def deck(vcb):
    lines = TOP.read_text().splitlines()
    params = "\n".join(line for line in lines if line.startswith(".param"))
    passive = "\n".join(line for line in lines
                         if re.match(r"^(xc|xbank|cw)", line) and not re.search(r"\bn2l[pn]\b", line))
    if not params or "xbank3" not in passive:
        raise SystemExit(f"error: no node capacitors found in {TOP.relative_to(ROOT)}")
    nodes = "i(vn1p) i(vn2p) i(vn3p)"
    runs = "".join([RUN.format(p="vn1p", n="vn1n", name="node1", probes=nodes),
                    RUN.format(p="vn2p", n="vn2n", name="node2", probes=nodes),
                    RUN.format(p="vn3p", n="vn3n", name="node3", probes=nodes),
                    RUN.format(p="vip", n="vin", name="inputs", probes="i(vip) i(vop)"),
                    RUN.format(p="vop", n="von", name="outputs", probes="i(vip) i(vop)")])
    return DECK.format(params=params, passive=passive, codes=code_levels(), vcm=VCM, vcb=vcb, runs=runs,
                       lag_device=LAG_DEVICE, lag_um=LAG_UM)


def read_columns(path, count):
    if not path.exists():
        raise SystemExit(f"error: the admittance run wrote no {path.name}")
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 3 * count:
        raise SystemExit(f"error: {path} has {data.shape} columns, expected {3 * count}")
    return data[:, 0], [data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(count)]


def measure_corner(corner):
    """Per-side admittances: node matrix, then unit y11, y12, y21, y22 (S)."""
    bench = OUT / f"admittance_{corner}.sp"
    bench.write_text(deck(TUNED_VC[corner]))
    CONFIG.write_text('include = "signoff/yamgmc.toml"\n\n[[bench]]\nname = "admittance"\n'
                      f'deck = "{bench.relative_to(ROOT)}"\n')
    folder = OUT / corner
    command = ["signoff", "sim", str(CONFIG.relative_to(ROOT)), "admittance", "--corner", corner,
               "--out", str(folder.relative_to(ROOT))]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise SystemExit(f"error: the admittance run at {corner} exited {result.returncode}\n"
                         f"{(result.stdout + result.stderr)[-3000:]}")
    run = folder / "spec" / "admittance" / corner

    nodes = None
    for column in range(3):
        freq, currents = read_columns(run / f"node{column + 1}.txt", 3)
        if nodes is None:
            nodes = np.zeros((len(freq), 3, 3), complex)
        for row in range(3):
            nodes[:, row, column] = -currents[row] / 0.5
    freq, (into_input, into_output) = read_columns(run / "inputs.txt", 2)
    y11, y21 = -into_input / 0.5, into_output / 0.5
    freq, (into_input, into_output) = read_columns(run / "outputs.txt", 2)
    y12, y22 = -into_input / 0.5, -into_output / 0.5
    found = re.findall(r"^lag_ohm\s*=\s*([-+0-9.eE]+)", (run / "run.log").read_text(), re.M)
    if not found:
        raise SystemExit(f"error: the admittance run at {corner} printed no lag_ohm")
    return {"freq": freq, "nodes": nodes, "y11": y11, "y12": y12, "y21": y21, "y22": y22,
            "lag_ohm": float(found[-1])}


def measure_all():
    """Every corner, with the lag resistor and C2 of each against tt."""
    corners = {name: measure_corner(name) for name in corner_names()}
    typical = corners["tt"]
    for data in corners.values():
        data["lag_scale"] = data["lag_ohm"] / typical["lag_ohm"]
        data["mim_scale"] = (data["nodes"][:, 0, 2] / typical["nodes"][:, 0, 2]).real
    return corners


# ----------------------------------------------------------------------------
# Half circuit
# ----------------------------------------------------------------------------
def node_parts(data):
    """Shunt admittance of each node and the C2 branch."""
    nodes = data["nodes"]
    c2 = -nodes[:, 0, 2]
    return [nodes[:, 0, 0] - c2, nodes[:, 1, 1], nodes[:, 2, 2] - c2], c2


def response(data, gm_scale=1.0, factors=(1.0, 1.0, 1.0, 1.0), lag=None):
    """V3/Vs with the units' y21 scaled as Vc does and the drawn MIMs scaled.

    lag = (ohm, pf) puts a resistor of that value at tt in series from node 2
    to node 2', which feeds G21 and G23, with a p-n MIM of pf there. The
    resistor follows LAG_DEVICE and the MIM follows C2 over the corners.
    """
    freq = data["freq"]
    shunt, c2 = node_parts(data)
    size = 4 if lag is None else 5
    matrix = np.zeros((len(freq), size, size), complex)
    for node in range(3):
        matrix[:, node + 1, node + 1] += factors[node] * shunt[node]
    for a, b in ((1, 1), (3, 3)):
        matrix[:, a, b] += factors[3] * c2
    for a, b in ((1, 3), (3, 1)):
        matrix[:, a, b] -= factors[3] * c2
    matrix[:, 3, 3] += 2j * np.pi * freq * LOAD_F
    matrix[:, 0, 0] += 1 / SOURCE_OHM

    units = UNITS
    if lag is not None:
        conductance = 1 / (lag[0] * data["lag_scale"])
        matrix[:, 2, 2] += conductance
        matrix[:, 4, 4] += conductance
        matrix[:, 2, 4] -= conductance
        matrix[:, 4, 2] -= conductance
        matrix[:, 4, 4] += (2 * lag[1] * 1e-12 * data["mim_scale"] + LAG_WIRE_F) * 2j * np.pi * freq
        units = [(4 if source == 2 else source, target, sign) for source, target, sign in UNITS]

    for source, target, sign in units:
        matrix[:, target, source] -= sign * gm_scale * data["y21"]
        matrix[:, target, target] += data["y22"]
        matrix[:, source, source] += data["y11"]
        matrix[:, source, target] += sign * data["y12"]

    drive = np.zeros((len(freq), size, 1), complex)
    drive[:, 0, 0] = 1 / SOURCE_OHM
    return np.linalg.solve(matrix, drive)[:, 3, 0]


def tuned(data, factors=(1.0, 1.0, 1.0, 1.0), lag=None):
    """gm scale for a 5.0 MHz edge, ripple, the stopband from 15 to 29 MHz and the DC gain."""
    freq = data["freq"]

    def error(scale):
        return measure.edge(freq, response(data, scale, factors, lag)) - EDGE_HZ

    scale = optimize.brentq(error, 0.7, 1.4, xtol=1e-5)
    result = response(data, scale, factors, lag)
    edge = measure.edge(freq, result)
    return {"gm": scale, "ripple": measure.ripple(freq, result, edge / EDGE_TO_RIPPLE),
            "stop": measure.stopband(freq, result, 15e6, 29e6), "dc": 20 * np.log10(abs(result[0]))}


def predistort(corners):
    """Factors on the drawn C1, CL, C3 and C2 for the least worst-corner ripple."""
    def cost(x):
        factors = tuple(1 + np.asarray(x))
        if np.any(np.abs(x) > 0.5):
            return 10.0
        try:
            rows = [tuned(data, factors) for data in corners.values()]
        except ValueError:
            return 10.0
        penalty = sum(max(0.0, STOP_FLOOR - row["stop"]) for row in rows)
        penalty += 1e3 * sum(max(0.0, row["gm"] - GM_RANGE[1]) ** 2 + max(0.0, GM_RANGE[0] - row["gm"]) ** 2
                             for row in rows)
        return max(row["ripple"] for row in rows) + penalty

    best = None
    for start in ([0, 0, 0, 0], [0.05, -0.05, 0.05, 0.1], [0.08, -0.1, 0.08, 0.3], [-0.03, 0.05, 0.0, 0.0]):
        result = optimize.minimize(cost, start, method="Nelder-Mead",
                                   options={"maxiter": 250, "xatol": 1e-4, "fatol": 1e-5})
        if best is None or result.fun < best.fun:
            best = result
    return tuple(1 + best.x)


def lag_search(corners):
    """Node 2 lag resistance at tt, no MIM at node 2', for the least worst-corner ripple."""
    def worst(kilohm):
        return max(tuned(data, lag=(kilohm * 1e3, 0.0))["ripple"] for data in corners.values())

    result = optimize.minimize_scalar(worst, bounds=(0.5, 3.0), method="bounded", options={"xatol": 1e-3})
    return result.x * 1e3


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------
def table(corners, factors=(1.0, 1.0, 1.0, 1.0), lag=None):
    print(f"  {'corner':8s} {'gm':>6s} {'ripple':>7s} {'stop':>6s} {'dc':>7s}")
    for name, data in corners.items():
        row = tuned(data, factors, lag)
        print(f"  {name:8s} {row['gm']:6.3f} {row['ripple']:7.3f} {row['stop']:6.2f} {row['dc']:+7.3f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--lag", action="store_true", help="search the node 2 lag resistance")
    parser.add_argument("--predistort", action="store_true", help="search node capacitor factors, no lag")
    args = parser.parse_args()

    OUT.mkdir(parents=True, exist_ok=True)
    corners = measure_all()

    print("Unit at the tuned Vc, extracted core (y21 phase at 5 MHz against 10 kHz), node")
    print(f"capacitors per side at code 1, and the node 2 lag resistor ({LAG_DEVICE}, l = {LAG_UM} um)")
    print(f"  {'corner':8s} {'vcb':>6s} {'gm uS':>7s} {'phase':>7s} {'gm/g22':>7s} {'g11 uS':>7s} {'C1 pF':>6s} "
          f"{'CL pF':>6s} {'C3 pF':>6s} {'C2 pF':>6s} {'lag ohm':>8s}")
    for name, data in corners.items():
        freq = data["freq"]
        at = np.argmin(abs(freq - EDGE_HZ))
        omega = 2 * np.pi * freq[at]
        phase = np.degrees(np.angle(data["y21"][at]) - np.angle(data["y21"][0]))
        shunt, c2 = node_parts(data)
        caps = [part[at].imag / omega * 1e12 for part in shunt + [c2]]
        print(f"  {name:8s} {TUNED_VC[name]:6.4f} {abs(data['y21'][0]) * 1e6:7.1f} {phase:+7.2f} "
              f"{abs(data['y21'][0]) / data['y22'][0].real:7.1f} {data['y11'][at].real * 1e6:7.3f} "
              + " ".join(f"{cap:6.3f}" for cap in caps) + f" {data['lag_ohm']:8.1f}")
    print()

    print("Half circuit without the node 2 lag, gm retuned for a 5.0 MHz edge (stopband 15 to 29 MHz)")
    table(corners)
    print()

    # The unit's loss alone, with y21 held at its 10 kHz phase
    flat = {name: dict(data, y21=abs(data["y21"]) * np.exp(1j * np.angle(data["y21"][0])))
            for name, data in corners.items()}
    print("The same with the unit's y21 phase held at its 10 kHz value")
    table(flat)
    print()

    typical = corners["tt"]["lag_ohm"]
    print(f"Half circuit with the drawn node 2 lag ({typical:.0f} ohm at tt)")
    table(corners, lag=(typical, 0.0))
    print()

    if args.lag:
        resistance = lag_search(corners)
        print(f"Node 2 lag for the least worst-corner ripple: {resistance:.0f} ohm at tt")
        table(corners, lag=(resistance, 0.0))
        print()

    if args.predistort:
        factors = predistort(corners)
        print("Without the lag, drawn MIMs scaled for the least worst-corner ripple, factors of "
              + ", ".join(f"{name} {value:.4f}" for name, value in zip(("C1", "CL", "C3", "C2"), factors)))
        table(corners, factors)


if __name__ == "__main__":
    main()
