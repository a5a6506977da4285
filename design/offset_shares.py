#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# offset_shares.py  each device's share of the filter's input-referred offset
# ----------------------------------------------------------------------------
"""Rank every transistor of the filter by its share of the input-referred offset.

Runs the offset bench once without mismatch (signoff sim, extracted gm_core),
then reruns its deck with a zero-volt source in series with the gate of every
MOSFET of the eight units, the bias block and both Vc buffers, each unit on its
own copy of the core. An ac point at 1 kHz per source gives the differential
output per volt of gate shift; times the threshold sigma Avt/sqrt(WL) of the
device and over the filter's DC gain, that is the device's share of the
input-referred offset sigma. The shares add in power. Current-factor mismatch
is left out, so the sum is an estimate to rank by, not the offset row.

    build/venv/bin/python design/offset_shares.py [--corner tt] [--jobs 8] [--top 25]
"""

import argparse
import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from unit_sensitivity import AVT

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "offset_shares"
UNITS = ["xgina", "xginb", "xgs", "xgl", "x12", "x21", "x23", "x32"]
SINGLE = {"bias", "bias_replica", "vcbuf", "vcbufi"}
DEVICE = re.compile(r"^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__(\w+)\s+(.*)$", re.I)


def nominal_run(corner):
    """The offset bench once at the corner, without mismatch; returns its run folder."""
    out = OUT / "nominal"
    result = subprocess.run(["signoff", "sim", "signoff/yamgmc.toml", "offset", "--corner", corner,
                             "--samples", "0", "--out", str(out)], cwd=ROOT, capture_output=True, text=True)
    folder = out / "spec" / "offset" / corner
    log = folder / "run.log"
    if not log.is_file():
        sys.exit(f"error: the nominal offset run left no log\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    vc = re.search(r"^vc_v\s*=\s*([-+0-9.eE]+)", log.read_text(), re.M)
    if not vc:
        sys.exit(f"error: the nominal offset run gave no tuned vc; see {log}")
    return folder, float(vc.group(1))


def instrument(cells):
    """Copies of the core per unit and gate sources on every MOSFET; returns text and devices."""
    blocks, current, name = {}, [], None
    preamble = []
    for line in cells.splitlines():
        low = line.lower()
        if low.startswith(".subckt"):
            name = line.split()[1]
            current = [line]
        elif low.startswith(".ends") and name:
            current.append(line)
            blocks[name] = current
            name = None
        elif name:
            current.append(line)
        else:
            preamble.append(line)

    devices, skipped = [], []

    def gate_sources(lines, cell, path):
        out = []
        for line in lines:
            m = DEVICE.match(line)
            if m and "fet" in m.group(6) and m.group(6) not in AVT:
                skipped.append(f"{path}.{m.group(1)} ({m.group(6)})")
                out.append(line)
            elif m and "fet" in m.group(6):
                inst, d, g, s, b, model, rest = m.groups()
                params = dict(kv.split("=", 1) for kv in rest.split() if "=" in kv)
                w, l = float(params["w"]), float(params["l"])
                source = f"vmm_{inst.lower()}"
                out.append(f"{inst} {d} {source}_g {s} {b} sky130_fd_pr__{model} {rest}")
                out.append(f"{source} {source}_g {g} dc 0 ac 0")
                devices.append({"path": f"{path}.{source}", "cell": cell, "device": inst, "model": model,
                                "nets": f"{d} {g} {s}",
                                "w": w, "l": l, "sigma_mv": AVT[model] / math.sqrt(w * l)})
            else:
                out.append(line)
        return out

    text = list(preamble)
    core = blocks.pop("gm_core")
    for unit in UNITS:
        copy = gate_sources(core, unit, f"xdut.{unit}")
        copy[0] = copy[0].replace("gm_core", f"gm_core_{unit}", 1)
        copy[-1] = f".ends gm_core_{unit}"
        text += copy
    paths = {"bias": "xdut.xbias", "bias_replica": "xdut.xbias.xrep", "vcbuf": "xdut.xvcbuf",
             "vcbufi": "xdut.xvcbufi"}
    for name, lines in blocks.items():
        text += gate_sources(lines, name, paths[name]) if name in SINGLE else lines
    return "\n".join(text) + "\n", devices, skipped


def deck(run_sp, cells_name, vc, sources, index):
    """The offset bench's circuit with a control block of ac points, one per source."""
    text = run_sp.read_text()
    circuit = text.split(".control", 1)[0]
    for unit in UNITS:
        circuit = re.sub(rf"^({unit}\s.*\s)gm_core\s*$", rf"\1gm_core_{unit}", circuit, flags=re.M)
    circuit = circuit.replace(".include cells.spice", f".include {cells_name}")
    circuit = re.sub(r"^\.param MC_MM_SWITCH=1", ".param MC_MM_SWITCH=0", circuit, flags=re.M)
    tail = text.split(".endc", 2)[-1] if text.count(".endc") >= 2 else ""
    tail = re.sub(r"^\.param MC_MM_SWITCH=1", ".param MC_MM_SWITCH=0", tail, flags=re.M)
    lines = [circuit, ".control", "set num_threads=1", f"alter vvc dc = {vc}", "op",
             "ac lin 1 1k 1k", "let gain = real((v(outp) - v(outn)) / (v(sp) - v(sn)))", "print gain"]
    for n, source in enumerate(sources):
        lines += [f"alter @v.{source['path']}[acmag] = 1", "ac lin 1 1k 1k",
                  f"let t{n} = real(v(outp) - v(outn))", f"print t{n}",
                  f"alter @v.{source['path']}[acmag] = 0"]
    lines += [".endc", tail]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--jobs", type=int, default=8)
    parser.add_argument("--top", type=int, default=25)
    args = parser.parse_args()

    folder, vc = nominal_run(args.corner)
    cells, devices, skipped = instrument((folder / "cells.spice").read_text())
    work = OUT / "shares"
    work.mkdir(parents=True, exist_ok=True)
    (work / "cells.spice").write_text(cells)

    # the input sources of the bench drive sp and sn; find them so that only one source is live per point
    run_sp = folder / "run.sp"
    sources_in = re.findall(r"^(v\S+)\s+(sp|sn)\s", run_sp.read_text(), re.M | re.I)
    chunks = [devices[i::args.jobs] for i in range(args.jobs)]

    def simulate(index):
        text = deck(run_sp, "cells.spice", vc, chunks[index], index)
        # the gain point keeps the bench's input; every device point turns it off first
        head, rest = text.split("print gain", 1)
        off = "\n".join(f"alter {name} acmag = 0" for name, _ in sources_in)
        (work / f"part{index}.sp").write_text(head + "print gain\n" + off + rest)
        result = subprocess.run(["ngspice", "-b", f"part{index}.sp"], cwd=work, capture_output=True, text=True)
        (work / f"part{index}.log").write_text(result.stdout + result.stderr)
        values = dict(re.findall(r"^(gain|t\d+)\s*=\s*([-+0-9.eE]+)", result.stdout, re.M))
        if "gain" not in values or len(values) != len(chunks[index]) + 1:
            sys.exit(f"error: part {index} gave {len(values)} of {len(chunks[index]) + 1} figures; see {work}/part{index}.log")
        return float(values["gain"]), [float(values[f"t{n}"]) for n in range(len(chunks[index]))]

    with ThreadPoolExecutor(args.jobs) as pool:
        parts = list(pool.map(simulate, range(args.jobs)))
    gain = parts[0][0]
    for index, (_, transfers) in enumerate(parts):
        for device, transfer in zip(chunks[index], transfers):
            device["share_mv"] = abs(transfer) * device["sigma_mv"] / abs(gain)

    total = math.sqrt(sum(d["share_mv"] ** 2 for d in devices))
    print(f"offset bench at {args.corner}, vc = {vc:.4f} V, DC gain {gain:.4f}, {len(devices)} devices")
    if skipped:
        print("left out, no Avt for the flavour: " + ", ".join(skipped))
    print(f"estimated input-referred offset sigma (threshold only): {total:.3f} mV")
    by_unit = {}
    for d in devices:
        by_unit[d["cell"]] = by_unit.get(d["cell"], 0) + d["share_mv"] ** 2
    print("by block (mV): " + "  ".join(f"{k}:{math.sqrt(v):.3f}" for k, v in sorted(by_unit.items(), key=lambda x: -x[1])))
    # the same device of every unit, named by its drain, gate and source
    groups = {}
    for d in devices:
        key = (d["cell"] if d["cell"] not in UNITS else "unit", d["nets"], d["model"], d["w"], d["l"])
        entry = groups.setdefault(key, [0.0, 0, d["sigma_mv"]])
        entry[0] += d["share_mv"] ** 2
        entry[1] += 1
    print(f"{'block':<13}{'drain gate source':<34}{'model':<15}{'w':>7}{'l':>6}{'count':>6}{'sigma Vt':>9}{'share (mV)':>11}")
    for (cell, nets, model, w, l), (power, count, sigma) in sorted(groups.items(), key=lambda g: -g[1][0])[:args.top]:
        print(f"{cell:<13}{nets:<34}{model:<15}{w:>7g}{l:>6g}{count:>6}{sigma:>9.3f}{math.sqrt(power):>11.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
