#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# gmid_sweep.py  gm/ID tables of the kit's MOS flavours from ngspice
# ----------------------------------------------------------------------------
"""Sweep VGS for each flavour and length at one or more corners and write
build/gmid/CORNER.csv with id/W, gm/ID, gm/gds, fT, VT, Vdsat, Cgg/W."""

import argparse
import csv
import os
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"

# flavour, polarity, lengths (um)
FLAVOURS = [
    ("nfet_01v8", "n", [0.15, 0.25, 0.5, 1.0, 2.0, 4.0]),
    ("nfet_01v8_lvt", "n", [0.15, 0.25, 0.5, 1.0, 2.0, 4.0]),
    ("pfet_01v8", "p", [0.15, 0.25, 0.5, 1.0, 2.0, 4.0]),
    ("pfet_01v8_lvt", "p", [0.35, 0.5, 1.0, 2.0, 4.0]),
    ("nfet_03v3_nvt", "n", [0.5, 0.6, 0.9]),
]

CORNERS = {
    "tt": ("tt", 27),
    "ss_cold": ("ss", -20),
    "ss_hot": ("ss", 85),
    "ff_cold": ("ff", -20),
    "ff_hot": ("ff", 85),
}

WIDTH = 5.0
VDS = 0.6
QUANTITIES = ["gm", "gds", "cgg", "vth", "vdsat"]


def device_name(flavour, length):
    return f"m{flavour}_{str(length).replace('.', 'p')}"


def deck(process, temp):
    lines = [f"* gm/ID sweep at {process} {temp} C",
             f".lib {LIBRARY} {process}",
             f".temp {temp}",
             "vgn gn 0 0", f"vdn dn 0 {VDS}",
             "vgp gp 0 0", f"vdp dp 0 {-VDS}"]
    saves = []
    for flavour, polarity, lengths in FLAVOURS:
        for length in lengths:
            name = device_name(flavour, length)
            diffusion = f"ad={WIDTH * 0.29:.4g} as={WIDTH * 0.29:.4g} pd={2 * (WIDTH + 0.29):.4g} ps={2 * (WIDTH + 0.29):.4g}"
            gate, drain = ("gn", "dn") if polarity == "n" else ("gp", "dp")
            lines.append(f"vs_{name} s_{name} 0 0")
            lines.append(f"x{name} {drain} {gate} s_{name} s_{name} sky130_fd_pr__{flavour} w={WIDTH} l={length} nf=1 {diffusion}")
            inner = f"@m.x{name}.msky130_fd_pr__{flavour}"
            saves += [f"{inner}[{q}]" for q in QUANTITIES] + [f"i(vs_{name})"]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save " + " ".join(saves),
              "dc vgn 0 1.8 0.01 vgp 0 0 1",
              "wrdata n.txt " + " ".join(s for s in saves if any(device_name(f, l) in s for f, p, ls in FLAVOURS if p == "n" for l in ls)),
              "dc vgp 0 -1.8 -0.01 vgn 0 0 1",
              "wrdata p.txt " + " ".join(s for s in saves if any(device_name(f, l) in s for f, p, ls in FLAVOURS if p == "p" for l in ls)),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_columns(path):
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    header, data = rows[0], [[float(v) for v in row] for row in rows[1:]]
    return {name: [row[k] for row in data] for k, name in enumerate(header)}


def sweep(corner, out_dir):
    process, temp = CORNERS[corner]
    with tempfile.TemporaryDirectory() as work:
        work = Path(work)
        (work / "sweep.sp").write_text(deck(process, temp))
        done = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=work, capture_output=True, text=True)
        if done.returncode or not (work / "p.txt").exists():
            sys.exit(f"ngspice failed at {corner}:\n{done.stdout[-2000:]}\n{done.stderr[-2000:]}")
        columns = {"n": read_columns(work / "n.txt"), "p": read_columns(work / "p.txt")}
    out = out_dir / f"{corner}.csv"
    with out.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["flavour", "l_um", "vgs", "id_per_um", "gm_id", "gm_gds", "ft_hz", "vth", "vdsat", "cgg_per_um"])
        for flavour, polarity, lengths in FLAVOURS:
            table = columns[polarity]
            sweep_name = "v-sweep" if "v-sweep" in table else next(iter(table))
            for length in lengths:
                name = device_name(flavour, length)
                inner = f"@m.x{name}.msky130_fd_pr__{flavour}"
                current = table[f"i(vs_{name})"]
                for k, vgs in enumerate(table[sweep_name]):
                    drain = abs(current[k])
                    gm, gds, cgg = (abs(table[f"{inner}[{q}]"][k]) for q in ("gm", "gds", "cgg"))
                    if drain < 1e-12 or gm <= 0:
                        continue
                    writer.writerow([flavour, length, f"{abs(vgs):.3f}", f"{drain / WIDTH:.6e}", f"{gm / drain:.5g}",
                                     f"{gm / gds:.5g}" if gds > 0 else "inf", f"{gm / (2 * 3.141592653589793 * cgg):.5g}",
                                     f"{abs(table[f'{inner}[vth]'][k]):.4f}", f"{abs(table[f'{inner}[vdsat]'][k]):.4f}",
                                     f"{cgg / WIDTH:.5g}"])
    return out


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corners", nargs="*", default=list(CORNERS))
    parser.add_argument("--out", default=str(ROOT / "build/gmid"))
    args = parser.parse_args()
    out_dir = Path(args.out)
    out_dir.mkdir(parents=True, exist_ok=True)
    for corner in args.corners:
        print(f"wrote {sweep(corner, out_dir)}")


if __name__ == "__main__":
    main()
