#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# nodeset.py  filter operating-point guesses from the corner solutions
# ----------------------------------------------------------------------------
"""Run the filter's operating point at the five corners and write benches/nodeset.inc.

    build/venv/bin/python design/nodeset.py

Every named node of the filter gets a nodeset that is piecewise linear in vdd through
the mean solution of the corners at each supply. The extracted core's unnamed nets and
the nodes inside kit devices are left out, since their names follow the drawing. The
banks' switch nodes follow the code parameters, so that a code sweep by alterparam and
reset starts every code from its own guess.
"""

import argparse
import datetime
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

CM_LINE = re.compile(r"node(?P<node>[123])_cm_mv=(?P<value>[-+0-9.eE]+)")
KEPT = re.compile(r"^v\((?P<node>(xdut\.[a-z0-9_.]+|outp|outn))\)$")
DROPPED = re.compile(r"net_|#|\.x0\.rb|^xdut\.x[a-z0-9]*\.x[0-9]|^xdut\.xbank")
SWITCH = re.compile(r"^xdut\.(?P<bank>xbank[a-z0-9_]*)\.(?P<kind>a|b|g|h|codeb)(?P<bit>[0-3])$")
TOP_LINE = re.compile(r"^\.subckt\s+yamgmc\s+(?P<ports>.+)$", re.M | re.I)
BANK_LINE = re.compile(r"^(?P<name>xbank[a-z0-9_]*)\s+(?P<p>\S+)\s+(?P<n>\S+)\s.*\bcapbank\b", re.M | re.I)
CODE_BIT = re.compile(r"\bcode(?P<bit>[0-3])\s*=\s*(?P<value>[01])\b")


def corners():
    with open(LIMITS, "rb") as handle:
        return {corner["name"]: corner["vdd"] for corner in tomllib.load(handle)["corner"]}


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
        value = float(np.real(raw.get_trace(name).get_wave()[0]))
        if SWITCH.match(match["node"]):
            switches[match["node"]] = value
        elif not DROPPED.search(match["node"]):
            values[match["node"]] = value
    if not values:
        raise SystemExit(f"error: {raw_path} holds no node voltages")
    worst = check_switches(corner, values, switches, code_bits(), corners()[corner])
    print(f"{corner}: bank switch nodes within {1000 * worst:.2f} mV of their guesses")
    return corner, values


def write(solutions, supplies, passes):
    # Mean solution at each supply
    levels = sorted(set(supplies.values()))
    if len(levels) != 3:
        raise SystemExit(f"error: expected three supply levels among the corners, found {levels}")
    nodes = sorted(set.intersection(*(set(values) for values in solutions.values())))
    mean = {level: {node: np.mean([solutions[name][node] for name, vdd in supplies.items() if vdd == level])
                    for node in nodes} for level in levels}
    low, middle, high = levels

    stamp = datetime.date.today().isoformat()
    lines = ["* " + "-" * 76,
             "* nodeset.inc  operating-point guesses of the filter",
             "* " + "-" * 76,
             f"* Written on {stamp} by design/nodeset.py (make nodeset) from the operating point",
             f"* of design/opdump.sp at {', '.join(supplies)}; do not edit by hand. Each guess runs",
             f"* through the mean solution at {low}, {middle} and {high} V, so that Newton starts near",
             "* the solution with every node common mode at vcm and needs no gmin stepping.",
             ""]
    guess = {}
    for node in nodes:
        base = mean[middle][node]
        below = (base - mean[low][node]) / (middle - low)
        above = (mean[high][node] - base) / (high - middle)
        guess[node] = f"{base:.5f} + (vdd - {middle}) * (vdd < {middle} ? {below:.4f} : {above:.4f})"
        lines.append(f".nodeset v({node})={{{guess[node]}}}")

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
    print(f"wrote {TARGET.relative_to(ROOT)}: {len(nodes)} nodes and {switches} switch nodes, pass {passes}")


def solve_all(supplies, jobs):
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return dict(pool.map(solve, supplies))


def main():
    supplies = corners()
    parser = argparse.ArgumentParser(description="Write benches/nodeset.inc from the corner solutions.")
    parser.add_argument("-j", "--jobs", type=int, default=len(supplies), help="corners solved at once")
    jobs = max(1, parser.parse_args().jobs)

    # The first pass starts from the committed guesses, or from the ladder nodes
    # alone at vcm where those fail, so that no guess of an earlier netlist is
    # left in the file after the second.
    try:
        solutions = solve_all(supplies, jobs)
    except SystemExit as error:
        print(f"first pass from the committed guesses failed, starting from the seed\n{error}")
        TARGET.write_text("* seed of design/nodeset.py\n" + "".join(
            f".nodeset v({node})={{vcm}}\n" for node in SEED))
        solutions = solve_all(supplies, jobs)
    write(solutions, supplies, 1)
    write(solve_all(supplies, jobs), supplies, 2)


if __name__ == "__main__":
    sys.exit(main())
