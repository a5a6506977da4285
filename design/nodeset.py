#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# nodeset.py  filter operating-point guesses from the corner solutions
# ----------------------------------------------------------------------------
"""Run the filter's operating point at the five corners and write benches/nodeset.inc.

    build/venv/bin/python design/nodeset.py

Every named node of the filter gets a nodeset that is piecewise linear in vdd through
the mean solution of the corners at each supply. The extracted core's unnamed nets and
the nodes inside kit devices are left out, since their names follow the drawing, and so
are the banks' switch nodes, which follow the code.
"""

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

# Node common modes of a usable solution, as in the Vc search
CM_LIMIT_MV = 40.0

# Seed of the first pass
SEED = ["xdut.n1p", "xdut.n1n", "xdut.n2p", "xdut.n2n", "outp", "outn"]

CM_LINE = re.compile(r"node(?P<node>[123])_cm_mv=(?P<value>[-+0-9.eE]+)")
KEPT = re.compile(r"^v\((?P<node>(xdut\.[a-z0-9_.]+|outp|outn))\)$")
DROPPED = re.compile(r"net_|#|\.x0\.rb|^xdut\.x[a-z0-9]*\.x[0-9]|^xdut\.xbank")


def corners():
    with open(LIMITS, "rb") as handle:
        return {corner["name"]: corner["vdd"] for corner in tomllib.load(handle)["corner"]}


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
    values = {}
    for name in raw.get_trace_names():
        match = KEPT.match(name.lower())
        if match and not DROPPED.search(match["node"]):
            values[match["node"]] = float(np.real(raw.get_trace(name).get_wave()[0]))
    if not values:
        raise SystemExit(f"error: {raw_path} holds no node voltages")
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
    for node in nodes:
        base = mean[middle][node]
        below = (base - mean[low][node]) / (middle - low)
        above = (mean[high][node] - base) / (high - middle)
        lines.append(f".nodeset v({node})={{{base:.5f} + (vdd - {middle}) * (vdd < {middle} ? {below:.4f} : {above:.4f})}}")
    TARGET.write_text("\n".join(lines) + "\n")
    print(f"wrote {TARGET.relative_to(ROOT)}: {len(nodes)} nodes, pass {passes}")


def solve_all(supplies):
    with ThreadPoolExecutor(max_workers=len(supplies)) as pool:
        return dict(pool.map(solve, supplies))


def main():
    supplies = corners()

    # The first pass starts from the committed guesses, or from the ladder nodes
    # alone at vcm where those fail, so that no guess of an earlier netlist is
    # left in the file after the second.
    try:
        solutions = solve_all(supplies)
    except SystemExit as error:
        print(f"first pass from the committed guesses failed, starting from the seed\n{error}")
        TARGET.write_text("* seed of design/nodeset.py\n" + "".join(
            f".nodeset v({node})={{vcm}}\n" for node in SEED))
        solutions = solve_all(supplies)
    write(solutions, supplies, 1)
    write(solve_all(supplies), supplies, 2)


if __name__ == "__main__":
    sys.exit(main())
