#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# nodeset.py  filter operating-point guesses from the corner solutions
# ----------------------------------------------------------------------------
"""Settle the filter at the five corners and the crossings and write benches/nodeset.inc.

    build/venv/bin/python design/nodeset.py [-j 2]

Every named node of the filter gets a nodeset that is piecewise linear in vdd and
linear in the kit's threshold shifts of the LVT devices, fitted to the settled
solutions of every corner of design/crossings.toml. The supply alone cannot tell
sf at 1.89 V from ff at 1.89 V, where the P1 sources sit 0.3 V apart. The extracted
core's unnamed nets and the nodes inside kit devices are left out, since their names
follow the drawing. The banks' switch nodes follow the code parameters, so that a
code sweep by alterparam and reset starts every code from its own guess.
"""

import argparse
import datetime
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from spicelib import RawRead

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "design/nodeset.toml"
LIMITS = ROOT / "signoff" / "yamgmc.limits.toml"
CROSSINGS = ROOT / "design" / "crossings.toml"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/continuous"
OUT = ROOT / "build" / "nodeset"
TARGET = ROOT / "benches" / "nodeset.inc"
TOP = ROOT / "cells" / "yamgmc.spice"
CODE = ROOT / "benches" / "code.sp"

# Node common modes of a usable solution, as in the Vc search
CM_LIMIT_MV = 40.0

# Largest miss of a switch node against its code-following guess
SWITCH_LIMIT_MV = 10.0

# Seed of the first pass
SEED = ["xdut.n1p", "xdut.n1n", "xdut.n2p", "xdut.n2n", "outp", "outn"]

# Threshold shifts of the kit's process corners that the guesses follow
SHIFTS = ["sw_vth0_sky130_fd_pr__pfet_01v8_lvt", "sw_vth0_sky130_fd_pr__nfet_01v8_lvt"]

# Weight of the specification's corners against the crossings in the fit
MAIN_WEIGHT = 3.0

CM_LINE = re.compile(r"node(?P<node>[123])_cm_mv=(?P<value>[-+0-9.eE]+)")
KEPT = re.compile(r"^v\((?P<node>(xdut\.[a-z0-9_.]+|outp|outn))\)$")
DROPPED = re.compile(r"net_|#|\.x0\.rb|^xdut\.x[a-z0-9]*\.x[0-9]|^xdut\.xbank")
SWITCH = re.compile(r"^xdut\.(?P<bank>xbank[a-z0-9_]*)\.(?P<kind>a|b|g|h|codeb)(?P<bit>[0-3])$")
TOP_LINE = re.compile(r"^\.subckt\s+yamgmc\s+(?P<ports>.+)$", re.M | re.I)
BANK_LINE = re.compile(r"^(?P<name>xbank[a-z0-9_]*)\s+(?P<p>\S+)\s+(?P<n>\S+)\s.*\bcapbank\b", re.M | re.I)
CODE_BIT = re.compile(r"\bcode(?P<bit>[0-3])\s*=\s*(?P<value>[01])\b")


def corners():
    """Supply and process of every corner, the specification's first."""
    found = {}
    for path in (LIMITS, CROSSINGS):
        with open(path, "rb") as handle:
            for corner in tomllib.load(handle)["corner"]:
                found[corner["name"]] = (corner["vdd"], corner["process"])
    return found


def main_corners():
    with open(LIMITS, "rb") as handle:
        return {corner["name"] for corner in tomllib.load(handle)["corner"]}


def shifts(process):
    """The kit's threshold shifts (V) of one process corner, at corner_factor = 1."""
    text = (KIT / f"parameters_fet_{process}.spice").read_text()
    values = []
    for name in SHIFTS:
        match = re.search(rf"^\.param\s+{name}\s*=\s*\{{([-+0-9.eE]+)\+corner_factor\*([-+0-9.eE]+)\}}", text, re.M)
        if not match:
            raise SystemExit(f"error: no {name} in {KIT / f'parameters_fet_{process}.spice'}")
        values.append(float(match[1]) + float(match[2]))
    return values


def banks():
    """The p node of every capacitor bank of the top, in the testbench's names."""
    text = TOP.read_text()
    top = TOP_LINE.search(text)
    if not top:
        raise SystemExit(f"error: no .subckt yamgmc in {TOP.relative_to(ROOT)}")
    ports = set(top["ports"].lower().split())
    found = {}
    for match in BANK_LINE.finditer(text):
        net = match["p"].lower()
        found[match["name"].lower()] = net if net in ports else f"xdut.{net}"
    if not found:
        raise SystemExit(f"error: no capbank instance in {TOP.relative_to(ROOT)}")
    return found


def code_bits():
    bits = {int(match["bit"]): int(match["value"]) for match in CODE_BIT.finditer(CODE.read_text())}
    if sorted(bits) != [0, 1, 2, 3]:
        raise SystemExit(f"error: {CODE.relative_to(ROOT)} does not set code3 to code0")
    return bits


def switch_guess(kind, bit, node):
    """A switch node's guess from its node's guess and the code parameters.

    The plates of a p-n branch sit on p when off and on n when on, both at the node's
    common mode. A to-vss plate is held on p when off and pulled to vss when on, and the
    bit's inverter output is the complement of the code.
    """
    if kind in ("a", "b"):
        return node
    if kind in ("g", "h"):
        return f"(1 - code{bit}) * ({node})"
    return f"(1 - code{bit}) * vdd"


def check_switches(corner, values, switches, bits, vdd):
    """Worst miss of the solved switch nodes against their guesses at the solved code."""
    bank_nodes = banks()
    if len(switches) != 20 * len(bank_nodes):
        raise SystemExit(f"error: at {corner} the operating point holds {len(switches)} bank switch nodes, "
                         f"not {20 * len(bank_nodes)}")
    worst = 0.0
    for name, value in switches.items():
        match = SWITCH.match(name)
        node = values.get(bank_nodes.get(match["bank"], ""))
        if node is None:
            raise SystemExit(f"error: at {corner} {name} belongs to no bank of the top")
        level = vdd if match["kind"] == "codeb" else node
        expected = level if match["kind"] in ("a", "b") else (1 - bits[int(match["bit"])]) * level
        if abs(value - expected) * 1000 > SWITCH_LIMIT_MV:
            raise SystemExit(f"error: at {corner} {name} sits at {value:.4f} V against a guess of {expected:.4f} V")
        worst = max(worst, abs(value - expected))
    return worst


def solve(corner):
    folder = OUT / corner
    command = ["signoff", "sim", CONFIG, "opdump", "--corner", corner, "--out", str(folder.relative_to(ROOT))]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    text = result.stdout + result.stderr
    if result.returncode != 0:
        raise SystemExit(f"error: opdump at {corner} exited {result.returncode}\n{text}")

    found = {match["node"]: float(match["value"]) for match in CM_LINE.finditer(text)}
    if sorted(found) != ["1", "2", "3"]:
        raise SystemExit(f"error: opdump at {corner} printed no node common modes\n{text}")
    worst = max(found.values())
    if worst > CM_LIMIT_MV:
        raise SystemExit(f"error: at {corner} a node common mode is {worst:.1f} mV off vcm, a second DC solution")

    raw_path = folder / "spec" / "opdump" / corner / "opdump.raw"
    if not raw_path.is_file():
        raise SystemExit(f"error: {raw_path} was not written")
    raw = RawRead(str(raw_path), dialect="ngspice", verbose=False)
    values, switches = {}, {}
    for name in raw.get_trace_names():
        match = KEPT.match(name.lower())
        if not match:
            continue
        value = float(np.real(raw.get_trace(name).get_wave()[-1]))
        if SWITCH.match(match["node"]):
            switches[match["node"]] = value
        elif not DROPPED.search(match["node"]):
            values[match["node"]] = value
    if not values:
        raise SystemExit(f"error: {raw_path} holds no node voltages")
    worst = check_switches(corner, values, switches, code_bits(), corners()[corner][0])
    print(f"{corner}: bank switch nodes within {1000 * worst:.2f} mV of their guesses")
    return corner, values


def fit(solutions, table):
    """Guess of every node, piecewise linear in vdd about 1.8 V and linear in the shifts."""
    names = sorted(solutions)
    nodes = sorted(set.intersection(*(set(solutions[name]) for name in names)))
    main = main_corners()
    rows, weights = [], []
    for name in names:
        vdd, process = table[name]
        rows.append([1.0, min(vdd - 1.8, 0.0), max(vdd - 1.8, 0.0), *shifts(process)])
        weights.append(MAIN_WEIGHT if name in main else 1.0)
    design = np.array(rows) * np.array(weights)[:, None]
    if np.linalg.matrix_rank(design) < design.shape[1]:
        raise SystemExit("error: the corners cannot separate the supply and the two threshold shifts")
    values = np.array([[solutions[name][node] for node in nodes] for name in names]) * np.array(weights)[:, None]
    coefficients, *_ = np.linalg.lstsq(design, values, rcond=None)
    residual = np.abs(np.array(rows) @ coefficients
                      - np.array([[solutions[name][node] for node in nodes] for name in names]))
    worst = np.unravel_index(np.argmax(residual), residual.shape)
    print(f"largest miss of a guess: {1000 * residual[worst]:.1f} mV on {nodes[worst[1]]} at {names[worst[0]]}")
    guess = {}
    for index, node in enumerate(nodes):
        base, below, above, pfet, nfet = coefficients[:, index]
        guess[node] = (f"{base:.5f} + (vdd - 1.8) * (vdd < 1.8 ? {below:.4f} : {above:.4f})"
                       f" + {pfet:.4f} * {SHIFTS[0]} + {nfet:.4f} * {SHIFTS[1]}")
    return guess, 1000 * float(residual.max())


def write(solutions, table):
    guess, worst = fit(solutions, table)
    stamp = datetime.date.today().isoformat()
    lines = ["* " + "-" * 76,
             "* nodeset.inc  operating-point guesses of the filter",
             "* " + "-" * 76,
             f"* Written on {stamp} by design/nodeset.py (make nodeset) from the settled",
             "* transient of design/opdump.sp at every corner of design/crossings.toml; do not",
             "* edit by hand. Each guess is piecewise linear in vdd about 1.8 V and linear in",
             "* the kit's LVT threshold shifts, a least-squares fit over those corners that",
             f"* misses the solutions by {worst:.0f} mV at most, so that Newton starts near the",
             "* solution with every node common mode at vcm and needs no gmin stepping.",
             ""]
    for node, text in guess.items():
        lines.append(f".nodeset v({node})={{{text}}}")

    # Bank switch nodes from the code parameters
    lines += ["",
              "* Bank switch nodes, set by the code parameters so that they hold for any code",
              "* after alterparam and reset"]
    switches = 0
    for bank, node in sorted(banks().items()):
        if node not in guess:
            raise SystemExit(f"error: {bank} sits on {node}, which has no guess")
        for bit in range(4):
            for kind in ("a", "b", "g", "h", "codeb"):
                lines.append(f".nodeset v(xdut.{bank}.{kind}{bit})={{{switch_guess(kind, bit, guess[node])}}}")
                switches += 1
    TARGET.write_text("\n".join(lines) + "\n")
    print(f"wrote {TARGET.relative_to(ROOT)}: {len(guess)} nodes and {switches} switch nodes")


def solve_all(names, jobs):
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return dict(pool.map(solve, names))


def main():
    table = corners()
    parser = argparse.ArgumentParser(description="Write benches/nodeset.inc from the corner solutions.")
    parser.add_argument("-j", "--jobs", type=int, default=2, help="corners solved at once")
    jobs = max(1, parser.parse_args().jobs)

    # The transient settles from any start, so the committed guesses only save
    # time. A guess on a node that an earlier netlist had stops ngspice, and the
    # run then starts again from the ladder nodes alone at vcm.
    try:
        solutions = solve_all(table, jobs)
    except SystemExit as error:
        print(f"first pass from the committed guesses failed, starting from the seed\n{error}")
        TARGET.write_text("* seed of design/nodeset.py\n" + "".join(
            f".nodeset v({node})={{vcm}}\n" for node in SEED))
        solutions = solve_all(table, jobs)
    write(solutions, table)


if __name__ == "__main__":
    sys.exit(main())
