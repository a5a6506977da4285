#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# unit_caps.py  differential pin capacitance of one gm_core
# ----------------------------------------------------------------------------
"""Measure the per-side capacitance that one gm_core adds to the node on its
outputs and to the node on its inputs, at tt with vcb at the filter's tuned
value, for the node capacitors of design/ladder.py.  The filter benches run the
extracted core, so its netlist is measured (make extract first).

    build/venv/bin/python design/unit_caps.py [--vcb 0.73] [--schematic]
"""

import argparse
import math
import os
import re
import subprocess
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
EXTRACTED = ROOT / "build" / "extracted" / "gm_core_merged.spice"
SCHEMATIC = ROOT / "cells" / "gm_core.spice"
FREQ = 5e6

DECK = """* gm_core pin capacitance
.lib {library} tt
.include {core}
.include {cells}/bias.spice
.temp 27
.param vdd=1.8 vcm=0.875

vdd    vdd  0  {{vdd}}
vss    vss  0  0
vcm    vcm  0  {{vcm}}
vcb    vcb  0  {vcb}
iiref  vdd  iref  10u
xbias  iref vcm vcb bn bp bl bc ivc vdd vss bias
rivc   ivc  vss  60k

* Output pins driven differentially, inputs at vcm
vop    outp  0  dc {{vcm}}  ac 0.5
von    outn  0  dc {{vcm}}  ac 0.5 180
vip    inp   0  dc {{vcm}}
vin    inn   0  dc {{vcm}}
xout   inp inn outp outn vcb vcm bn bp bl bc vdd vss gm_core

* Input pins driven differentially, outputs held at vcm
vop2   outp2 0  dc {{vcm}}
von2   outn2 0  dc {{vcm}}
vip2   inp2  0  dc {{vcm}}  ac 0.5
vin2   inn2  0  dc {{vcm}}  ac 0.5 180
xin    inp2 inn2 outp2 outn2 vcb vcm bn bp bl bc vdd vss gm_core

.control
set num_threads=1
op
ac lin 1 {freq} {freq}
let yout = -i(vop) / 0.5
let yin  = -i(vip2) / 0.5
let out_pf = imag(yout) / (2 * pi * {freq}) * 1e12
let in_pf  = imag(yin) / (2 * pi * {freq}) * 1e12
let out_us = real(yout) * 1e6
print out_pf in_pf out_us
.endc
.end
"""


def measure(vcb=0.73, core=EXTRACTED):
    """Per-side output and input capacitance (pF) and output conductance (uS)."""
    if not core.is_file():
        raise SystemExit(f"error: {core} is missing, run make extract first")
    with tempfile.TemporaryDirectory() as work:
        deck = Path(work) / "caps.sp"
        deck.write_text(DECK.format(library=LIBRARY, cells=ROOT / "cells", core=core, vcb=vcb, freq=FREQ))
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=work, capture_output=True, text=True)
    figures = dict(re.findall(r"^(out_pf|in_pf|out_us)\s*=\s*([-+0-9.eE]+)", result.stdout, re.M))
    if result.returncode != 0 or len(figures) != 3:
        raise SystemExit(f"error: the capacitance run failed\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return {name: float(value) for name, value in figures.items()}


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--vcb", type=float, default=0.73)
    parser.add_argument("--schematic", action="store_true", help="measure cells/gm_core.spice instead")
    args = parser.parse_args()
    core = SCHEMATIC if args.schematic else EXTRACTED
    figures = measure(args.vcb, core)
    print(f"core                         {core.relative_to(ROOT)}")
    print(f"per-side output capacitance  {figures['out_pf']:.3f} pF")
    print(f"per-side input capacitance   {figures['in_pf']:.3f} pF")
    print(f"per-side output conductance  {figures['out_us']:.3f} uS at {FREQ / 1e6:.0f} MHz")
    return 0


if __name__ == "__main__":
    main()
