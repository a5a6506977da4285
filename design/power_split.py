#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# power_split.py  supply current of the filter by block
# ----------------------------------------------------------------------------
"""Split the mean supply current of a power run by block and device group.

Takes the run folder of a schematic power run, for example from
    signoff sim signoff/yamgmc.toml power --corner tt --schematic --out build/sim-power
and reruns its deck with an ammeter in the vdd source of every group.

    build/venv/bin/python design/power_split.py build/sim-power/spec/power/tt
"""

import argparse
import re
import subprocess
import sys
from pathlib import Path

# device groups: subckt -> [(instance prefix, group)], first match wins
GROUPS = {
    "tcell": [("xmsrc", "source IB"), ("xmfix", "fixed loads"), ("xmtrm", "trim loads")],
    "cmfb": [("x", "CMFB")],
    "gm_core": [("xmk", "high clamp"), ("xmd", "high clamp"), ("xml", "low clamp"), ("xmup", "low clamp")],
    "bias": [("xmivc", "vcbuf feed"), ("xmbpd", "bp line"), ("xmbcd", "bc line"), ("x", "start-up")],
    "bias_replica": [("x", "replica")],
    "vcbuf": [("x", "vcbuf")],
    "vcbufi": [("x", "vcbufi")],
}
UNITS = ["xgina", "xginb", "xgs", "xgl", "x12", "x21", "x23", "x32"]
INNER = {"tcell": "xtcell.", "cmfb": "xcmfb.", "gm_core": ""}


def group_of(subckt, name):
    for prefix, group in GROUPS.get(subckt, []):
        if name.lower().startswith(prefix):
            return group
    return None


def slug(group):
    return re.sub(r"\W+", "_", group).strip("_").lower()


def split_cells(text):
    out, subckt, used = [], None, {}
    for line in text.splitlines():
        fields = line.split()
        low = line.lower()
        if low.startswith(".subckt"):
            subckt = fields[1]
            used[subckt] = set()
            out.append(line)
            continue
        if low.startswith(".ends"):
            for group in sorted(used.get(subckt, ())):
                out.append(f"vam_{slug(group)} vdd vdd_{slug(group)} 0")
            subckt = None
            out.append(line)
            continue
        group = group_of(subckt, fields[0]) if subckt and fields else None
        if group and "vdd" in fields[1:4]:
            ends = (1, 3) if fields[0].lower().startswith("xm") else (fields.index("vdd", 1),)
            for index in ends:
                if fields[index] == "vdd":
                    fields[index] = f"vdd_{slug(group)}"
                    used[subckt].add(group)
            line = " ".join(fields)
        out.append(line)
    return "\n".join(out) + "\n", used


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", type=Path)
    parser.add_argument("--vc", type=float, help="hold Vc here instead of the deck's own search result")
    args = parser.parse_args()
    run = args.run
    cells, used = split_cells((run / "cells.spice").read_text())
    (run / "split_cells.spice").write_text(cells)

    probes = []
    for subckt, groups in used.items():
        for group in groups:
            name = f"vam_{slug(group)}"
            if subckt in INNER:
                paths = [f"v.xdut.{u}.{INNER[subckt]}{name}" for u in UNITS]
            elif subckt == "bias_replica":
                paths = [f"v.xdut.xbias.xrep.{name}"]
            else:
                paths = [f"v.xdut.x{subckt}.{name}"]
            probes.append((subckt, group, paths))

    deck = (run / "run.sp").read_text().replace(".include cells.spice", ".include split_cells.spice")
    # the nodesets name the flat nets of the extracted core
    deck = re.sub(r"(\.nodeset v\(xdut\.\w+\.)(xtcell|xcmfb)_", r"\1\2.", deck)
    saves = " ".join(f"i({p})" for _, _, paths in probes for p in paths)
    measures = []
    for k, (_, _, paths) in enumerate(probes):
        for j, p in enumerate(paths):
            measures.append(f"meas tran part{k}_{j} avg i({p}) from=5u to=10u")
    deck = deck.replace("meas tran supply_current", "\n".join(measures) + "\nmeas tran supply_current")
    if args.vc is not None:
        deck = deck.replace("tran 10n 10u", f"alter vvc dc = {args.vc}\ntran 10n 10u")
    deck = deck.replace(".control", f".save {saves}\n.control", 1)
    (run / "split.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "split.sp"], cwd=run, capture_output=True, text=True)
    values = {m.group(1): float(m.group(2)) for m in re.finditer(r"^(\w+)\s*=\s*([-+0-9.eE]+)", result.stdout, re.M)}
    if "supply_current" not in values:
        sys.exit(result.stdout[-3000:] + result.stderr[-2000:])

    total = -values["supply_current"]
    rows = []
    for k, (subckt, group, paths) in enumerate(probes):
        amps = [values.get(f"part{k}_{j}") for j in range(len(paths))]
        if None in amps:
            sys.exit(f"no current for {group}")
        rows.append((subckt, group, sum(amps), len(paths)))
    listed = sum(r[2] for r in rows)
    print(f"{'block':<14} {'group':<12} {'current (uA)':>12} {'each (uA)':>10} {'share (%)':>9}")
    for subckt, group, amps, count in sorted(rows, key=lambda r: -r[2]):
        print(f"{subckt:<14} {group:<12} {amps * 1e6:>12.1f} {amps * 1e6 / count:>10.2f} {100 * amps / total:>9.1f}")
    print(f"{'rest':<14} {'iref, leaks':<12} {(total - listed) * 1e6:>12.1f}")
    print(f"{'total':<14} {'':<12} {total * 1e6:>12.1f}   power {values.get('power_mw')} mW")


if __name__ == "__main__":
    main()
