#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# twotone_probe.py  two-tone products of filter variants
# ----------------------------------------------------------------------------
"""Rerun a twotone deck of signoff at its tuned Vc with parts of the filter
changed, and print the products at the output and inside the ladder.

The deck and its cells come from a finished run
(signoff sim signoff/yamgmc.toml twotone --corner CORNER --out build/FOLDER),
whose run.log gives the tuned Vc. The variants are diagnostic only: an ideal
unit or a held vcbi has no place in the filter.

    build/venv/bin/python design/twotone_probe.py build/FOLDER/spec/twotone/CORNER \\
        [--variant VARIANT ...] [--jobs 2]

A variant is one of the names below, or several joined by +:

    base                        the deck as it ran
    schematic                   the schematic gm_core in place of the extraction
    ideal:UNIT,UNIT[:GM]        linear units in place of the named instances
    vcb_inputs, vcbi_held       input units on vcb, or vcbi held by 1 uF
    cm_held:n1,n2,out           a 10 mS common-mode conductance on the named nodes
    node_vcb                    a vcbufi per node for the units that read it
    drop_caps:NET,NET           extracted capacitance of the named nets removed
    replace:OLD=>NEW            a text replacement in the deck and its cells

The schematic variant takes gm_core, tcell and cmfb from cells/ as they are now,
not as they were when the run was made.
"""

import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from yamgmc import measure, raw  # noqa: E402

F1, F2, STOP, WINDOW = 1.0e6, 1.2e6, 15e-6, 10e-6
UNITS = ["xgina", "xginb", "xgs", "xgl", "x12", "x21", "x23", "x32"]
PAIRS = {"node1": ("xdut.n1p", "xdut.n1n"), "node2": ("xdut.n2p", "xdut.n2n"), "out": ("outp", "outn")}

# Unit pins of the ladder (per side) and a node gain near 30
IDEAL_UNIT = """
.subckt gm_ideal inp inn outp outn vcb vcm bn bp bl bc vdd vss gm=130u
gp    vcm   outp  inp  inn  {gm/2}
gn    outn  vcm   inp  inn  {gm/2}
rp    outp  vcm   {30/gm}
rn    outn  vcm   {30/gm}
cip   inp   vss   0.682p
cin   inn   vss   0.682p
cop   outp  vss   0.740p
con   outn  vss   0.740p
.ends gm_ideal
"""


# ----------------------------------------------------------------------------
# Deck variants
# ----------------------------------------------------------------------------

def schematic_core(cells):
    """Schematic gm_core with its tcell and cmfb, in place of the extracted one."""
    parts = []
    for name in ("tcell", "cmfb", "gm_core"):
        text = (ROOT / "cells" / f"{name}.spice").read_text()
        parts.append("\n".join(line for line in text.splitlines() if not line.lower().startswith(".include")))
    start = cells.index(".subckt gm_core")
    stop = cells.index(".ends gm_core") + len(".ends gm_core")
    return cells[:start] + "\n".join(parts) + cells[stop:]


def apply(variant, deck, cells):
    name, _, argument = variant.partition(":")
    if name == "base":
        pass
    elif name == "schematic":
        cells = schematic_core(cells)
        deck = re.sub(r"(\.nodeset v\(xdut\.\w+\.)(xtcell|xcmfb)_(\w+\))", r"\1\2.\3", deck)
    elif name == "ideal":
        # ideal:UNIT,UNIT[:gm]
        units, _, gm = argument.partition(":")
        for unit in units.split(","):
            deck = re.sub(rf"^({unit}\s.*?)gm_core\s*$", rf"\1gm_ideal gm={gm or '130u'}", deck, flags=re.M)
            deck = re.sub(rf"^\.nodeset v\(xdut\.{unit}\..*$", "", deck, flags=re.M)
        title, _, body = deck.partition("\n")
        deck = title + "\n" + IDEAL_UNIT + body
    elif name == "vcb_inputs":
        deck = re.sub(r"^(xgin[ab]\s+\S+\s+\S+\s+\S+\s+\S+\s+)vcbi", r"\1vcb ", deck, flags=re.M)
    elif name == "vcbi_held":
        # vcbufi drives a large capacitor, so vcbi keeps its DC level and loses the tones
        deck = re.sub(r"^(xvcbufi.*)$", r"\1\ncheld vcbi vss 1u", deck, flags=re.M)
    elif name == "cm_held":
        # cm_held:n1,n2,out adds a pure common-mode conductance of 10 mS to each named node
        lines = []
        for node in argument.split(","):
            plus, minus = {"n1": ("n1p", "n1n"), "n2": ("n2p", "n2n"), "out": ("outp", "outn")}[node]
            lines += [f"rmid{node}p {plus} mid{node} 100meg", f"rmid{node}n {minus} mid{node} 100meg",
                      f"ghold{node}p {plus} vss mid{node} vcm 10m", f"ghold{node}n {minus} vss mid{node} vcm 10m"]
        deck = deck.replace(".ends yamgmc", "\n".join(lines) + "\n.ends yamgmc", 1)
    elif name == "node_vcb":
        # Units that read a node take their P1 gates from a vcbufi that follows the node's common mode
        lines = {"xgs": "vcb1", "x12": "vcb1", "x21": "vcb2", "x23": "vcb2", "xgl": "vcb3", "x32": "vcb3"}
        for unit, line in lines.items():
            deck = re.sub(rf"^({unit}\s+\S+\s+\S+\s+\S+\s+\S+\s+)vcb ", rf"\1{line} ", deck, flags=re.M)
        buffers = ["xvcbuf1 vc vcb1 vcb1 n1p n1n vcm bp vdd vss vcbufi",
                   "xvcbuf2 vc vcb2 vcb2 n2lp n2ln vcm bp vdd vss vcbufi",
                   "xvcbuf3 vc vcb3 vcb3 outp outn vcm bp vdd vss vcbufi"]
        deck = deck.replace(".ends yamgmc", "\n".join(buffers) + "\n.ends yamgmc", 1)
    elif name == "drop_caps":
        # drop_caps:NET,NET removes every extracted capacitance of gm_core that touches a named net
        nets = set(argument.split(","))
        start = cells.index(".subckt gm_core")
        stop = cells.index(".ends gm_core")
        kept = [line for line in cells[start:stop].splitlines()
                if not (line.startswith("C") and nets & set(line.split()[1:3]))]
        cells = cells[:start] + "\n".join(kept) + "\n" + cells[stop:]
    elif name == "replace":
        old, _, new = argument.partition("=>")
        if old not in deck + cells:
            raise SystemExit(f"{old!r} is not in the deck")
        deck, cells = deck.replace(old, new), cells.replace(old, new)
    else:
        raise SystemExit(f"unknown variant {variant}")
    return deck, cells


def build(source, variant, vc, folder):
    deck = (source / "run.sp").read_text()
    cells = (source / "cells.spice").read_text()
    for step in variant.split("+"):
        deck, cells = apply(step, deck, cells)

    # Fixed Vc in place of the search, with the ladder nodes saved
    deck = re.sub(r"^\.control\n(?:(?!^\.endc).)*?edge_goal.*?^\.endc\n", "* Vc search taken out\n", deck, flags=re.M | re.S)
    deck = deck.replace("tran 2n 15u 0 2n", f"alter vvc dc = {vc}\ntran 2n 15u 0 2n")
    names = " ".join(f"v({node})" for pair in PAIRS.values() for node in pair) + " v(xdut.vcbi) v(xdut.vcb)"
    deck = re.sub(r"^write twotone\.raw .*$", f"write twotone.raw {names}", deck, flags=re.M)
    deck = re.sub(r"^\.save .*$", "", deck, flags=re.M)
    deck = deck.replace(".control", f".save {names}\n.control", 1)

    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(cells)
    (folder / "run.sp").write_text(deck)
    return folder


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def figures(folder):
    nodes = [node for pair in PAIRS.values() for node in pair] + ["xdut.vcbi"]
    trace = raw.read(folder / "twotone.raw", [f"v({node})" for node in nodes])
    time = trace["axis"]
    start = STOP - WINDOW
    result = {}
    for node, (plus, minus) in PAIRS.items():
        p, n = trace[f"v({plus})"], trace[f"v({minus})"]
        differential = p - n
        levels = measure.products_dbc(time, differential, F1, F2, start, STOP, measure.THIRD_ORDER)
        even = measure.products_dbc(time, differential, F1, F2, start, STOP, measure.EVEN_ORDER)
        tone = measure.tone_amplitudes(time, differential, [F1, F2], start, STOP)
        common = measure.tone_amplitudes(time, (p + n) / 2, [abs(m * F1 + k * F2) for m, k in measure.EVEN_ORDER.values()],
                                         start, STOP)
        result[node] = {"tone_mv": 1e3 * tone.max(), "im3": max(levels.values()), "even": max(even.values()),
                        "cm_even_dbc": float(20 * np.log10(common.max() / tone.min())), **levels}
    for line in ("xdut.vcbi",):
        spectrum = measure.tone_amplitudes(time, trace[f"v({line})"],
                                           [abs(m * F1 + k * F2) for m, k in measure.EVEN_ORDER.values()], start, STOP)
        result["vcbi"] = {"even_mv": 1e3 * spectrum.max()}
    return result


def run(source, variant, vc, out):
    folder = build(source, variant, vc, out / re.sub(r"[^A-Za-z0-9_.,+-]", "_", variant)[:80])
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not (folder / "twotone.raw").exists():
        return variant, None
    return variant, figures(folder)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("source", type=Path, help="folder of a finished twotone run")
    parser.add_argument("--variant", nargs="+", default=["base"])
    parser.add_argument("--vc", type=float, help="Vc in V, by default the one the run tuned")
    parser.add_argument("--out", type=Path, help="folder of the variants")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()

    vc = args.vc
    if vc is None:
        found = re.search(r"^vc_v\s*=\s*(\S+)", (args.source / "run.log").read_text(), flags=re.M)
        if not found:
            raise SystemExit(f"no tuned vc in {args.source / 'run.log'}")
        vc = float(found.group(1))
    out = args.out or args.source.parent / f"{args.source.name}_probe"

    with ThreadPoolExecutor(max_workers=min(args.jobs, 2)) as pool:
        results = list(pool.map(lambda variant: run(args.source, variant, vc, out), args.variant))

    print(f"vc = {vc:.5f} V")
    for variant, result in results:
        if result is None:
            print(f"{variant}: failed, see its run.log")
            continue
        for node, values in result.items():
            text = ", ".join(f"{key} {value:.2f}" for key, value in values.items())
            print(f"{variant:24s} {node:6s} {text}")
    return 0 if all(result for _, result in results) else 1


if __name__ == "__main__":
    sys.exit(main())
