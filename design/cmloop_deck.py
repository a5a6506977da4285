#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# cmloop_deck.py  writes the common-mode loop-gain bench
# ----------------------------------------------------------------------------
"""Write benches/cmloop.sp from cells/gm_core.spice and cells/yamgmc.spice.

Every CMFB loop of one node is opened at once, on the trim line, with one
common injection, so the return ratio is that of the whole node.  Node k uses
a copy of the top in which each unit driving node k is a gm_core with a series
source of AC 1 V between the cmfb's trim output and the trim gates of its
tcell, and the return ratio is -v(trim)/v(gates).  The trim output is a diode
of about 16 kOhm and the gates a few tens of fF, so the single voltage
injection is close to exact, and the sources hold no DC, so the operating
point is that of the closed filter.  The deck tunes Vc on an unbroken copy
first.

    build/venv/bin/python design/cmloop_deck.py [--check]
"""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
DECK = ROOT / "benches" / "cmloop.sp"

# Outputs of each node, as nets of the top
NODES = {1: ("n1p", "n1n"), 2: ("n2p", "n2n"), 3: ("outp", "outn")}

SWEEP = "ac dec 50 10k 1g"


# ----------------------------------------------------------------------------
# Netlist text
# ----------------------------------------------------------------------------
def logical_lines(text):
    """Lines with '+' continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subcircuit(text, name):
    """Header tokens and body lines of one .subckt."""
    lines = logical_lines(text)
    for start, line in enumerate(lines):
        tokens = line.split()
        if tokens[0].lower() == ".subckt" and tokens[1].lower() == name:
            for stop in range(start + 1, len(lines)):
                if lines[stop].split()[0].lower() == ".ends":
                    return tokens, lines[start + 1:stop]
    raise SystemExit(f"error: no .subckt {name} in the cells")


def instance(line):
    """Name, nets, cell and parameters of an X line."""
    tokens = line.split()
    plain = [t for t in tokens[1:] if "=" not in t]
    params = [t for t in tokens[1:] if "=" in t]
    return tokens[0], plain[:-1], plain[-1], params


# ----------------------------------------------------------------------------
# Opened unit and opened tops
# ----------------------------------------------------------------------------
def open_core(core_text):
    header, body = subcircuit(core_text, "gm_core")
    ports = header[2:]
    out = [f".subckt gm_core_open {' '.join(ports)} trim gates"]
    opened = 0
    for line in body:
        if line.lower().startswith(".include"):
            continue
        if line[0].lower() == "x":
            name, nets, cell, params = instance(line)
            if cell.lower() == "tcell":
                trim = nets[5]
                nets = nets[:5] + ["gates"] + nets[6:]
                out.append(" ".join([name] + nets + [cell] + params))
                out.append(f"vinject gates {trim} dc 0 ac 1")
                if trim != "trim":
                    out.append(f"vtrim trim {trim} 0")
                opened += 1
                continue
        out.append(line)
    if opened != 1:
        raise SystemExit(f"error: gm_core holds {opened} tcell instances, expected one")
    out.append(".ends gm_core_open")
    return out


def open_top(top_text, node):
    header, body = subcircuit(top_text, "yamgmc")
    positive, negative = NODES[node]
    out = [f".subckt yamgmc_cm{node} {' '.join(header[2:])} trim gates"]
    opened = []
    for line in body:
        if line[0].lower() == "x":
            name, nets, cell, params = instance(line)
            if cell.lower() == "gm_core" and {nets[2], nets[3]} == {positive, negative}:
                trim, gates = ("trim", "gates") if not opened else (f"trim_{name}", f"gates_{name}")
                line = " ".join([name] + nets + [trim, gates, "gm_core_open"] + params)
                opened.append(name)
        out.append(line)
    if not opened:
        raise SystemExit(f"error: no unit drives node {node} in the top")
    out.append(f".ends yamgmc_cm{node}")
    return out, opened


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
def deck():
    core_text = (CELLS / "gm_core.spice").read_text()
    top_text = (CELLS / "yamgmc.spice").read_text()
    lines = ["yamgmc common-mode loop gain of nodes 1, 2 and 3",
             "* " + "-" * 76,
             "* cmloop.sp  CMFB return ratio, every loop of a node opened",
             "* " + "-" * 76,
             "* Written by design/cmloop_deck.py from cells/gm_core.spice and cells/yamgmc.spice;",
             "* edit the generator, not this file.",
             ".include testbench.inc",
             "",
             "* Differential drive of the tuned copy",
             "vsp  sp  vcmsrc  dc 0  ac 0.5",
             "vsn  sn  vcmsrc  dc 0  ac 0.5 180",
             "",
             "* The opened copies stay unpowered during the Vc search, so that its",
             "* operating points solve the tuned copy alone.",
             ".param open_supply=0",
             "vopen  vddo  0  {open_supply*vdd}",
             "",
             "* " + "-" * 76,
             "* Opened unit",
             "* " + "-" * 76]
    lines += open_core(core_text)
    saves = ["v(outp)", "v(outn)", "v(sp)", "v(sn)"]
    for node in NODES:
        body, opened = open_top(top_text, node)
        lines += ["", "* " + "-" * 76,
                  f"* Node {node} opened at {', '.join(opened)}",
                  "* " + "-" * 76]
        lines += body
        lines += [f"iiref{node}  vddo  iref{node}  10u",
                  f"riref{node}  vddo  iref{node}  20meg",
                  f"rinp{node}   vcmsrc  inp{node}  500",
                  f"rinn{node}   vcmsrc  inn{node}  500",
                  f"cload{node}p outp{node} vss 0.5p",
                  f"cload{node}n outn{node} vss 0.5p",
                  f"xopen{node} inp{node} inn{node} outp{node} outn{node} vc vcm iref{node} "
                  f"code3 code2 code1 code0 vddo vss trim{node} gates{node} yamgmc_cm{node}"]
        saves += [f"v(trim{node})", f"v(gates{node})"]

    # The four copies together often miss the operating point, so every node of
    # the opened copies is given its common mode as a starting guess, as
    # testbench.inc does for the tuned copy.
    guesses = []
    for prefix, out in [(f"xopen{node}", (f"outp{node}", f"outn{node}")) for node in NODES]:
        guesses += [f"v({prefix}.{net})=0.875" for net in ("n1p", "n1n", "n2p", "n2n")]
        guesses += [f"v({net})=0.875" for net in out]
    lines += ["", ".nodeset " + " ".join(guesses[:6])]
    lines += ["+ " + " ".join(guesses[k:k + 6]) for k in range(6, len(guesses), 6)]
    checks = []
    for node in NODES:
        nets = [(f"xopen{node}.n1p", f"xopen{node}.n1n"), (f"xopen{node}.n2p", f"xopen{node}.n2n"),
                (f"outp{node}", f"outn{node}")]
        for index, (positive, negative) in enumerate(nets, start=1):
            saves += [f"v({positive})", f"v({negative})"]
            checks += [f"let open_cm = abs((v({positive}) + v({negative})) / 2 - v(vcm))",
                       "if open_cm > 0.04",
                       f'  echo "error: node {index} of the copy opened at node {node} is off vcm"',
                       "  print open_cm",
                       "  quit 1",
                       "end"]
    lines += ["", f".save {' '.join(saves)}", "", ".include vcsearch.inc", "",
              ".control", "set num_threads=1", "",
              "* Opened copies powered at the tuned Vc",
              "alterparam open_supply = 1",
              "reset",
              "alter vvc dc = const.vc_v",
              "op"]
    lines += checks
    lines += ["", "* Return ratio of each node, read by python -m yamgmc loop",
              SWEEP,
              "write cmloop.raw " + " ".join(f"v(trim{node}) v(gates{node})" for node in NODES),
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--check", action="store_true", help="fail if the committed deck differs")
    args = parser.parse_args()
    text = deck()
    if args.check:
        if DECK.read_text() != text:
            print(f"error: {DECK.relative_to(ROOT)} is stale; run design/cmloop_deck.py", file=sys.stderr)
            return 1
        return 0
    DECK.write_text(text)
    print(f"wrote {DECK.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
