#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# cmloop_deck.py  writes the common-mode loop-gain bench
# ----------------------------------------------------------------------------
"""Write benches/cmloop.sp from cells/gm_core.spice, cells/yamgmc.spice and
benches/testbench.inc.

The deck holds one filter whose units are schematic copies of gm_core with a
series source between the cmfb's trim output and the trim gates of its tcell,
and a shunt current source into the gates. The sources hold no DC, so the Vc
search and the operating point are those of the closed filter. Node k is
measured twice with every unit that drives it injecting together, so every CMFB
loop of the node is opened at once: with the series sources at AC 1, which gives
the voltage return ratio -v(trim)/v(gates) of its first unit, and with the
shunt sources at AC 1, which gives the current return ratio from the current
through the series source. python -m yamgmc loop --current combines the two.
At ff the trim line's output and load impedances are close enough that the
voltage ratio alone reads 2 to 3 degrees high.

    build/venv/bin/python design/cmloop_deck.py [--check]
"""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
BENCHES = ROOT / "benches"
DECK = BENCHES / "cmloop.sp"

# Outputs of each node, as nets of the top
NODES = {1: ("n1p", "n1n"), 2: ("n2p", "n2n"), 3: ("outp", "outn")}

SWEEP = "ac dec 50 10k 1g"

# The schematic cells carry no wire loads, so every signal net of the opened
# copy gets the capacitance that the extraction of the drawn core gives it
# (make extract). Without them the trim line read a crossing near 300 MHz.
# A coupling of at least COUPLED fF between two signal nets that one subcircuit
# of the opened unit holds is kept between those nets; every other coupling,
# and all of a net's capacitance to supplies and bias lines, loads it to vss.
# Lumped to vss, the sense tap's 65 fF to the outputs (which it follows) had
# counted as load rather than as sense capacitance.
EXTRACTED = ROOT / "build" / "extracted" / "gm_core_merged.spice"
COUPLED = 1.0

# Supplies and bias lines, which the bias block and the supplies hold, and the
# joins inside the sense resistors, which the schematic resistor does not have
UNLOADED = {"vdd", "vss", "bn", "bp", "bl", "bc", "vcb", "vcm"}

# Nets of the two halves, whose coupling carries no common-mode current
PARTNERS = {"outp": "outn", "inp": "inn", "xtcell_ca": "xtcell_cb", "xtcell_ga": "xtcell_gb",
            "xtcell_xa": "xtcell_xb", "xtcell_ya": "xtcell_yb", "xtcell_za": "xtcell_zb"}

# Instances of gm_core whose nets the extraction names with their prefix
INNER = {"tcell": "xtcell_", "cmfb": "xcmfb_"}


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
# Wire loads
# ----------------------------------------------------------------------------
def extracted_caps(path=EXTRACTED):
    """Every capacitor of the extraction as (net, net, fF), partner couplings left out."""
    if not path.is_file():
        raise SystemExit(f"error: no {path.relative_to(ROOT)}; run make extract first")
    partner = {**PARTNERS, **{b: a for a, b in PARTNERS.items()}}
    caps = []
    for line in path.read_text().splitlines():
        tokens = line.split()
        if not tokens or tokens[0][0].upper() != "C":
            continue
        if len(tokens) < 4:
            raise SystemExit(f"error: unreadable capacitor in {path.relative_to(ROOT)}: {line}")
        first, second = tokens[1].lower(), tokens[2].lower()
        if partner.get(first) == second:
            continue
        caps.append((first, second, float(tokens[3]) * 1e15))
    if not caps:
        raise SystemExit(f"error: no capacitors in {path.relative_to(ROOT)}")
    return caps


def signal(net):
    return net not in UNLOADED and not net.startswith("net_")


def wire_loads(scopes, caps):
    """Loads to vss of each extracted net (fF), and the couplings kept in each scope.

    scopes maps a subcircuit to {extracted net: its name there}; the first scope
    that holds both nets of a coupling keeps it.
    """
    ground, coupled = {}, {scope: {} for scope in scopes}
    for first, second, value in caps:
        if value >= COUPLED and signal(first) and signal(second):
            for scope, names in scopes.items():
                if first in names and second in names:
                    key = tuple(sorted((names[first], names[second])))
                    coupled[scope][key] = coupled[scope].get(key, 0.0) + value
                    break
            else:
                for net in (first, second):
                    ground[net] = ground.get(net, 0.0) + value
            continue
        for net in (first, second):
            if signal(net):
                ground[net] = ground.get(net, 0.0) + value
    return ground, coupled


def load_lines(nets, loads, prefix=""):
    """One capacitor to vss for each net of a subcircuit that the extraction loads."""
    out = []
    for net in nets:
        value = loads.get(prefix + net.lower())
        if value is not None and round(value) > 0:
            out.append(f"cw{net} {net} vss {round(value)}f")
    return out


def coupling_lines(couplings):
    """One capacitor between each pair of nets that a coupling joins."""
    return [f"cc{first}_{second} {first} {second} {round(value)}f"
            for (first, second), value in sorted(couplings.items()) if round(value) > 0]


def scopes(core_text):
    """Each subcircuit of the opened unit with its nets in the extraction's names.

    The trim line belongs to the cmfb side of the break, so the tcell's trim port,
    which holds the gates alone, is left out.
    """
    header, body = subcircuit(core_text, "gm_core")
    found = {"gm_core_open": {net.lower(): net for net in header[2:] + body_nets(body)}}
    for line in body:
        if line[0].lower() != "x":
            continue
        _, terminals, cell, _ = instance(line)
        cell = cell.lower()
        if cell not in INNER:
            continue
        cell_header, cell_body = subcircuit((CELLS / f"{cell}.spice").read_text(), cell)
        ports = cell_header[2:]
        names = {INNER[cell] + net.lower(): net for net in inner_nets(cell_header, cell_body)}
        for port, net in zip(ports, terminals):
            if cell == "tcell" and net.lower() == "trim":
                continue
            names.setdefault(net.lower(), port)
        found[cell] = names
    return found


def body_nets(body):
    """Every net of a subcircuit body, in order of first use."""
    nets = []
    for line in body:
        if line[0].lower() in "xmrc":
            for net in instance(line)[1]:
                if net not in nets:
                    nets.append(net)
    return nets


def inner_nets(header, body):
    """The nets of a subcircuit body that are not its ports."""
    ports = {net.lower() for net in header[2:]}
    return [net for net in body_nets(body) if net.lower() not in ports]


def wired_cell(text, name, loads, couplings):
    """A copy of tcell or cmfb with the wire loads of its inner nets and its couplings."""
    header, body = subcircuit(text, name)
    inner = inner_nets(header, body)
    out = [f".subckt {name}_wired {' '.join(header[2:])}"]
    out += [line for line in body if not line.lower().startswith(".include")]
    out += load_lines(inner, loads, INNER[name])
    out += coupling_lines(couplings)
    out.append(f".ends {name}_wired")
    return out


# ----------------------------------------------------------------------------
# Opened unit and top
# ----------------------------------------------------------------------------
def open_core(core_text, loads, couplings):
    header, body = subcircuit(core_text, "gm_core")
    out = [f".subckt gm_core_open {' '.join(header[2:])}"]
    opened = 0
    for line in body:
        if line.lower().startswith(".include"):
            continue
        if line[0].lower() == "x":
            name, terminals, cell, params = instance(line)
            if cell.lower() in INNER:
                line = " ".join([name] + terminals + [cell + "_wired"] + params)
            if cell.lower() == "tcell":
                trim = terminals[5]
                terminals = terminals[:5] + ["gates"] + terminals[6:]
                out.append(" ".join([name] + terminals + ["tcell_wired"] + params))
                out.append(f"vinject gates {trim} dc 0 ac 0")
                out.append("iinject vss gates dc 0 ac 0")
                if trim != "trim":
                    out.append(f"vtrim trim {trim} 0")
                opened += 1
                continue
        out.append(line)
    if opened != 1:
        raise SystemExit(f"error: gm_core holds {opened} tcell instances, expected one")

    # The trim line's wire stays on the cmfb side of the break, the gates side
    # holding the trim gates alone.
    out += load_lines(body_nets(body), loads)
    out += coupling_lines(couplings)
    out.append(".ends gm_core_open")
    return out


def open_top(top_text):
    """The top with every unit opened, and the units that drive each node."""
    header, body = subcircuit(top_text, "yamgmc")
    out = [f".subckt yamgmc_open {' '.join(header[2:])}"]
    drivers = {node: [] for node in NODES}
    for line in body:
        if line[0].lower() == "x":
            name, nets, cell, params = instance(line)
            if cell.lower() == "gm_core":
                line = " ".join([name] + nets + ["gm_core_open"] + params)
                for node, outputs in NODES.items():
                    if {nets[2], nets[3]} == set(outputs):
                        drivers[node].append(name)
        out.append(line)
    for node, names in drivers.items():
        if not names:
            raise SystemExit(f"error: no unit drives node {node} in the top")
    out.append(".ends yamgmc_open")
    return out, drivers


def bench_lines(testbench_text):
    """Sources, load and guesses of testbench.inc, with the opened top as the device under test."""
    out = []
    for raw in testbench_text.splitlines():
        tokens = raw.split()
        if raw.lower().startswith(".include") or raw.startswith("* ---") or raw.startswith("* testbench.inc"):
            continue
        if tokens and tokens[0].lower() == "xdut":
            if tokens[-1] != "yamgmc":
                raise SystemExit("error: the device under test of testbench.inc is not yamgmc")
            raw = " ".join(tokens[:-1] + ["yamgmc_open"])
        out.append(raw)
    return out


def open_nodesets(nodeset_text, units):
    """The filter's operating-point guesses in the names of the opened schematic units.

    The drawn core flattens tcell and cmfb into xtcell_NAME and xcmfb_NAME, and the opened
    unit splits the trim line into trim and gates, which sit at the same DC level.
    """
    out = []
    for raw in nodeset_text.splitlines():
        if not raw.startswith(".nodeset"):
            continue
        node, value = raw[len(".nodeset v("):].split(")=", 1)
        parts = node.split(".")
        if len(parts) == 3 and parts[0] == "xdut" and parts[1] in units:
            name = parts[2]
            for prefix in ("xtcell", "xcmfb"):
                if name.startswith(prefix + "_"):
                    name = prefix + "." + name[len(prefix) + 1:]
            names = ["trim", "gates"] if name == "trim" else [name]
            out += [f".nodeset v(xdut.{parts[1]}.{each})={value}" for each in names]
        else:
            out.append(raw)
    if not out:
        raise SystemExit("error: benches/nodeset.inc holds no nodesets")
    return out


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
def run(raw, vectors):
    """One .ac sweep, its vectors named and written to raw."""
    lines = [SWEEP] + [f"let {name} = {value}" for name, value in vectors.items()]
    return lines + [f"write {raw} {' '.join(vectors)}", "setplot const"]


def deck():
    core_text = (CELLS / "gm_core.spice").read_text()
    top_text = (CELLS / "yamgmc.spice").read_text()
    top, drivers = open_top(top_text)
    loads, couplings = wire_loads(scopes(core_text), extracted_caps())

    lines = ["yamgmc common-mode loop gain of nodes 1, 2 and 3",
             "* " + "-" * 76,
             "* cmloop.sp  CMFB return ratio, every loop of a node opened",
             "* " + "-" * 76,
             "* Written by design/cmloop_deck.py from cells/gm_core.spice, cells/yamgmc.spice,",
             "* benches/testbench.inc, benches/nodeset.inc and the wire loads of the extracted gm_core;",
             "* edit the generator, not this file. The units are the schematic of gm_core, since a drawn",
             "* core has no trim line to open.",
             ".include ../cells/yamgmc.spice",
             ".include ../cells/tcell.spice",
             ".include ../cells/cmfb.spice",
             ".include code.sp"]
    lines += bench_lines((BENCHES / "testbench.inc").read_text())
    units = sorted({name for names in drivers.values() for name in names} | {"xgina", "xginb"})
    lines += open_nodesets((BENCHES / "nodeset.inc").read_text(), units)
    lines += ["",
              "* Differential drive, switched off while a loop is measured",
              "vsp  sp  vcmsrc  dc 0  ac 0.5",
              "vsn  sn  vcmsrc  dc 0  ac 0.5 180",
              "",
              "* " + "-" * 76,
              "* Opened unit and top",
              "* " + "-" * 76]
    lines += wired_cell((CELLS / "tcell.spice").read_text(), "tcell", loads, couplings["tcell"])
    lines += [""] + wired_cell((CELLS / "cmfb.spice").read_text(), "cmfb", loads, couplings["cmfb"])
    lines += [""] + open_core(core_text, loads, couplings["gm_core_open"])
    lines += [""] + top

    saves = []
    for node in NODES:
        first = drivers[node][0]
        saves += [f"v(xdut.{first}.trim)", f"v(xdut.{first}.gates)", f"i(v.xdut.{first}.vinject)"]
    lines += ["", f".save {' '.join(saves)}", "", ".include vcsearch.inc", "",
              ".control", "set num_threads=1", "",
              "* Voltage and current return ratios of each node, read by python -m yamgmc loop",
              "setplot const",
              "alter @vsp[acmag] = 0",
              "alter @vsn[acmag] = 0"]
    previous = []
    for node in NODES:
        first = drivers[node][0]
        lines += ["", f"* Node {node}, opened at {', '.join(drivers[node])}"]
        lines += [f"alter @i.xdut.{name}.iinject[acmag] = 0" for name in previous]
        lines += [f"alter @v.xdut.{name}.vinject[acmag] = 1" for name in drivers[node]]
        lines += run(f"cmloop{node}.raw", {f"trim{node}": f"v(xdut.{first}.trim)",
                                            f"gates{node}": f"v(xdut.{first}.gates)"})
        lines += [f"alter @v.xdut.{name}.vinject[acmag] = 0" for name in drivers[node]]
        lines += [f"alter @i.xdut.{name}.iinject[acmag] = 1" for name in drivers[node]]
        # The series source's current flows from gates to trim, so the current
        # that returns from the cmfb is its negative and the load takes the rest.
        lines += run(f"cmloop{node}i.raw", {f"ireturn{node}": f"-i(v.xdut.{first}.vinject)",
                                             f"iload{node}": f"1 + ireturn{node}"})
        previous = drivers[node]
    lines += [".endc", ".end"]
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
