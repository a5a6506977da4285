#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# unit_sensitivity.py  gm(Vc), offset and noise shares of one unit
# ----------------------------------------------------------------------------
"""Rank the unit's offset and noise contributors at one corner.

Each tcell device gets a current source in parallel, and the unit's output
current per ampere of it gives the input-referred offset of a threshold shift
of Avt/sqrt(WL). Noise shares come from ngspice's per-device .noise summary
over 10 kHz to 5 MHz.

    build/venv/bin/python design/unit_sensitivity.py [corner] [--iref 9e-6] [--gm 141e-6] [--cells DIR]
"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
AVT = {"nfet_01v8": 3.4, "pfet_01v8": 5.9, "nfet_01v8_lvt": 5.5, "pfet_01v8_lvt": 10.9}
CORNERS = {
    "tt": ("tt", 27, 1.8),
    "ss_cold": ("ss", -20, 1.71),
    "ss_hot": ("ss", 85, 1.71),
    "ff_cold": ("ff", -20, 1.89),
    "ff_hot": ("ff", 85, 1.89),
}


def devices(text):
    out = []
    for line in text.splitlines():
        f = line.split()
        if f and f[0].lower().startswith("xm") and "sky130_fd_pr__" in line:
            model = [x for x in f if x.startswith("sky130_fd_pr__")][0].replace("sky130_fd_pr__", "")
            kv = dict(x.split("=") for x in f if "=" in x)
            out.append((f[0], f[1], f[3], model, float(kv["w"]), float(kv["l"])))
    return out

def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("corner", nargs="?", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--iref", type=float, default=10e-6)
    parser.add_argument("--gm", type=float, default=130e-6)
    parser.add_argument("--cells", type=Path, default=ROOT / "cells", help="folder of trial cells")
    parser.add_argument("--samples", type=int, default=0, help="mismatch samples of the unit at the tuned vcb")
    args = parser.parse_args()
    corner, iref, gm_goal, cells = args.corner, args.iref, args.gm, args.cells
    work = Path(tempfile.mkdtemp(prefix="unit_sensitivity_"))
    for name in ("bias", "cmfb", "gm_core", "tcell"):
        shutil.copy(cells / f"{name}.spice", work / f"{name}.spice")
    tcell = (work / "tcell.spice").read_text()
    devs = devices(tcell)
    inj = "\n".join(f"iinj_{d[0]} {d[1]} {d[2]} dc 0 ac 0" for d in devs)
    tcell = tcell.replace(".ends tcell", inj + "\n.ends tcell")
    (work / "tcell.spice").write_text(tcell)
    process, temp, vdd = CORNERS[corner]
    header = f"* unit sensitivity at {corner}\n.lib {LIBRARY} {process}\n.temp {temp}\n.param vdd={vdd}\n"
    lines = [header, f".include {work}/bias.spice", f".include {work}/gm_core.spice", """
.param vcm=0.875
vsupply  vdd     0      {vdd}
vground  vss     0      0
vref     vcmsrc  0      {vcm}
rref     vcmsrc  vcm    1k
""", f"iiref    vdd     iref   {iref}", """
riref    vdd     iref   20meg
vvcb     vcb     0      0.7
rivc     ivc     vss    60k
xbias    iref  vcm  vcb  bn  bp  bl  bc  ivc  vdd  vss  bias
vip      inp   vcm  dc 0  ac 0.5
vin      inn   vcm  dc 0  ac 0.5 180
xcore    inp   inn  outp  outn  vcb  vcm  bn  bp  bl  bc  vdd  vss  gm_core
vshort   outp  outn  dc 0  ac 0
hsense   sense 0 vshort 1
rsense   sense 0 1meg
.control
set num_threads=1
setplot const
let vcs = vector(19)*0.05 + 0.3
let gms = vcs*0
let k = 0
while k < 19
  alter vvcb dc = vcs[k]
  ac lin 1 100k 100k
  let const.gms[const.k] = 2e6*mag(i(vshort))
  setplot const
  let k = k + 1
end
print vcs gms
""", f"let gm_goal = {gm_goal}", """
let vc_lo = 0.3
let g = 0
let gm_us = 0
let ph0 = 0
let ph1 = 0
let vc_hi = 1.2
let s = 0
while s < 14
  setplot const
  let vc_try = (vc_lo + vc_hi)/2
  alter vvcb dc = vc_try
  ac lin 1 100k 100k
  let const.g = 2*mag(i(vshort))
  setplot const
  if g > gm_goal
    let vc_lo = vc_try
  else
    let vc_hi = vc_try
  end
  let s = s + 1
end
let vc_v = (vc_lo+vc_hi)/2
alter vvcb dc = vc_v
print vc_v
ac lin 1 100k 100k
let const.gm_us = 2e6*mag(i(vshort))
let const.ph0 = 180/pi*cph(i(vshort))
ac lin 1 5meg 5meg
let const.ph1 = 180/pi*cph(i(vshort))
setplot const
let phase_deg = ph1 - ph0
print gm_us phase_deg
op
"""]
    lines.append("setplot const")
    for d in devs:
        lines.append(f"let gm_{d[0]} = 0\nlet id_{d[0]} = 0\nlet t_{d[0]} = 0")
    lines.append("op")
    for d in devs:
        name, _, _, model, w, l = d
        lines.append(f"let const.gm_{name} = @m.xcore.xtcell.{name}.msky130_fd_pr__{model}[gm]")
        lines.append(f"let const.id_{name} = @m.xcore.xtcell.{name}.msky130_fd_pr__{model}[id]")
    lines.append("print xcore.xtcell.xa xcore.xtcell.za")
    for d in devs:
        name = d[0]
        lines.append("alter vip acmag = 0\nalter vin acmag = 0")
        lines.append(f"alter @i.xcore.xtcell.iinj_{name}[acmag] = 1")
        lines.append("ac lin 1 100k 100k")
        lines.append(f"let const.t_{name} = mag(i(vshort))")
        lines.append(f"alter @i.xcore.xtcell.iinj_{name}[acmag] = 0")
    lines.append("setplot const")
    for d in devs:
        lines.append(f"print gm_{d[0]} id_{d[0]} t_{d[0]}")
    lines.append("""alter vip acmag = 1
alter vin acmag = 0
noise v(sense) vip lin 3 0.99meg 1.01meg
let white_nv = 1e9*inoise_total/sqrt(2e4)
print white_nv
noise v(sense) vip dec 20 10k 5meg 1
let band_uv = 1e6*inoise_total
print band_uv
set filetype=ascii
write noise.raw
.endc
.end
""")
    deck = work / "run.sp"
    deck.write_text("\n".join(lines))
    r = subprocess.run(["ngspice", "-b", str(deck)], cwd=work, capture_output=True, text=True)
    out = r.stdout
    vals = {}
    for m in re.finditer(r"^(\S+)\s*=\s*([-+0-9.eE]+)", out, re.M):
        vals[m.group(1)] = float(m.group(2))
    # table of gm(vc)
    rows = re.findall(r"^\d+\s+([0-9.e+-]+)\s+([0-9.e+-]+)\s*$", out, re.M)
    print(f"corner {corner}, iref {iref * 1e6:.1f} uA")
    print("gm(vc): " + "  ".join(f"{float(v):.2f}:{float(g):.0f}" for v, g in rows[:19]))
    print(f"vc at {gm_goal*1e6:.0f} uS: {vals.get('vc_v')}  gm {vals.get('gm_us')}  phase {vals.get('phase_deg')}")
    gmu = vals.get("gm_us", 130) * 1e-6
    tot = 0
    contrib = []
    for name, _, _, model, w, l in devs:
        g = vals.get(f"gm_{name}"); t = vals.get(f"t_{name}")
        if g is None or t is None:
            continue
        sig = AVT[model] / math.sqrt(w * l) * 1e-3
        mv = 2 * t * g * sig / gmu * 1e3
        contrib.append((mv, name, g * 1e6, vals.get(f"id_{name}", 0) * 1e6, t, sig * 1e3))
        tot += mv ** 2
    print(f"{'device':<8} {'gm (uS)':>8} {'id (uA)':>8} {'gm/ID':>6} {'transfer':>8} {'sigma Vt (mV)':>13} {'offset (mV)':>11}")
    for mv, name, g, i, t, s in sorted(contrib, reverse=True):
        if name.endswith("b"):
            continue
        print(f"{name:<8} {g:>8.1f} {i:>8.2f} {g / max(abs(i), 1e-9):>6.1f} {t:>8.3f} {s:>13.2f} {mv:>11.3f}")
    print(f"unit offset sigma (Vt only): {math.sqrt(tot):.3f} mV")
    print(f"unit input noise {vals.get('white_nv')} nV/rtHz at 1 MHz, {vals.get('band_uv')} uVrms 10k-5M")
    raw = (work / "noise.raw").read_text().splitlines() if (work / "noise.raw").exists() else []
    names = []; values = []
    mode = None
    for line in raw:
        if line.startswith("Variables:"): mode = "v"; continue
        if line.startswith("Values:"): mode = "x"; continue
        if mode == "v" and line.strip():
            names.append(line.split()[1].removeprefix("v(").removesuffix(")"))
        elif mode == "x" and line.strip():
            parts = line.split(); values.append(float(parts[-1]))
    tot = {}
    for n, v in zip(names, values):
        m = re.match(r"inoise_total\.m\.(.+?)\.msky130_fd_pr__\w+$", n) or re.match(r"inoise_total\.(r\..+)$", n)
        if m:
            key = m.group(1)
            if not key.startswith("xcore.xtcell"): key = key.split(".")[0] + "." + key.split(".")[1] if "." in key else key
            tot[key] = tot.get(key, 0) + v ** 2
    items = sorted(tot.items(), key=lambda x: -x[1])
    total = sum(tot.values())
    print("noise shares (uVrms 10k-5M):", "  ".join(f"{k.replace('xcore.xtcell.','')}:{math.sqrt(v)*1e6:.1f}" for k, v in items[:14]), f" sum {math.sqrt(total)*1e6:.1f}")
    if r.returncode or "vc_v" not in vals:
        print(out[-3000:], r.stderr[-2000:])
    elif args.samples:
        mismatch(work, corner, iref, vals["vc_v"], vals["gm_us"] * 1e-6, args.samples)


def mismatch(work, corner, iref, vcb, gm, samples):
    """Offset of the unit alone over fixed seeds, outputs shorted, vcb held."""
    process, temp, vdd = CORNERS[corner]
    kit = LIBRARY.parent / "continuous"
    corners = LIBRARY.parent / "corners"
    header = [".param MC_MM_SWITCH=1", ".param MC_PR_SWITCH=0", ".param process_mc_factor=1",
              ".param mismatch_factor=1", ".param corner_factor=1"]
    header += [f".include {kit}/{name}.spice" for name in (
        f"parameters_fet_{process}", "parameters_res_nom", "parameters_cap_nom", "models_global",
        "models_fet", "models_bjt", "models_diodes", "models_resistors", "models_capacitors")]
    header += [f".include {corners}/{process}.spice", f".include {corners}/{process}/specialized_cells.spice",
               f".include {LIBRARY.parent}/rescap/res_typical__cap_typical.spice",
               f".include {LIBRARY.parent}/rescap/res_typical__cap_typical__lin.spice"]
    circuit = "\n".join([f"* unit mismatch at {corner}", *header, f".temp {temp}", f".param vdd={vdd}",
                         f".include {work}/bias.spice", f".include {work}/gm_core.spice", f"""
vsupply  vdd     0      {vdd}
vground  vss     0      0
vref     vcm     0      0.875
iiref    vdd     iref   {iref}
riref    vdd     iref   20meg
vvcb     vcb     0      {vcb}
rivc     ivc     vss    60k
xbias    iref  vcm  vcb  bn  bp  bl  bc  ivc  vdd  vss  bias
xcore    vcm   vcm  outp  outn  vcb  vcm  bn  bp  bl  bc  vdd  vss  gm_core
vshort   outp  outn  0
.end
"""])
    offsets = []
    for seed in range(1, samples + 1):
        deck = work / f"mismatch_{seed}.sp"
        deck.write_text(circuit.replace(".temp", f".option seed={seed}\n.temp", 1) + f"""
.control
set num_threads=1
op
let offset_mv = 2000 * i(vshort) / {gm}
print offset_mv
.endc
""")
        r = subprocess.run(["ngspice", "-b", str(deck)], cwd=work, capture_output=True, text=True)
        m = re.search(r"^offset_mv\s*=\s*([-+0-9.eE]+)", r.stdout, re.M)
        if not m:
            sys.exit(f"sample {seed} gave no offset\n{r.stdout[-2000:]}")
        offsets.append(float(m.group(1)))
    mean = sum(offsets) / len(offsets)
    sigma = math.sqrt(sum((x - mean) ** 2 for x in offsets) / (len(offsets) - 1))
    print(f"unit mismatch at vcb {vcb:.4f} V: {samples} samples, mean {mean:.3f} mV, sigma {sigma:.3f} mV, "
          f"largest {max(offsets, key=abs):.3f} mV")

if __name__ == "__main__":
    main()
