#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# code_search.py  capacitor code that centres the tuned Vc
# ----------------------------------------------------------------------------
"""Pick the bank code at tt whose tuned Vc lies nearest the Vc at which one unit
gives the ladder's 130 uS (the tcell_gm bench at tt).

The node capacitors are sized for that gm at the middle code, so the search
finds how far the drawn nodes are off.  Every code from 0 to 15 may be chosen,
so a code at either end of the bank shows that the node capacitors must be
sized again (design/unit_caps.py, design/ladder.py --write).

A larger code adds capacitance, so the edge needs more gm and the tuned Vc
falls: Vc is monotonic in the code, and a bisection over the sixteen codes
runs the ac bench four or five times.  The result is written to
benches/code.sp together with the run that chose it, and the tuned Vc of the
chosen code goes in as vc_code, the fixed Vc of the code sweep.

    build/venv/bin/python design/code_search.py
"""

import re
import subprocess
import sys
from datetime import date
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CODE_FILE = ROOT / "benches" / "code.sp"
CONFIG = "signoff/yamgmc.toml"
CORNER = "tt"
CODES = (0, 15)

BANNER = """* ----------------------------------------------------------------------------
* code.sp  capacitor code of the filter
* ----------------------------------------------------------------------------
* Written by design/code_search.py (make code); do not edit by hand.
"""


def write_code(code, note="", vc=0.73):
    bits = " ".join(f"code{bit}={(code >> bit) & 1}" for bit in (3, 2, 1, 0))
    CODE_FILE.write_text(BANNER + note + f".param {bits}\n.param vc_code={vc:.4f}\n")


def tuned_vc(code):
    write_code(code)
    result = subprocess.run(["signoff", "sim", CONFIG, "ac", "--corner", CORNER, "--at", "iref_scale=1",
                             "--out", "build/code_search"],
                            cwd=ROOT, capture_output=True, text=True)
    output = result.stdout + result.stderr
    below = "stays below 5 MHz down to vc = 0.4 V" in output
    above = "stays above 5 MHz up to vc = 1.2 V" in output
    match = re.findall(rf"^ac {CORNER}\b[^:]*:.*\bvc_v=([-+0-9.eE]+)", output, re.M)
    if match:
        return float(match[-1])
    if below:
        return 0.4
    if above:
        return 1.2
    raise SystemExit(f"error: the ac bench failed at code {code}:\n{output[-3000:]}")


def unit_vc():
    """Vc at which one gm_core gives 130 uS at tt."""
    result = subprocess.run(["signoff", "sim", CONFIG, "tcell_gm", "--corner", CORNER],
                            cwd=ROOT, capture_output=True, text=True)
    output = result.stdout + result.stderr
    match = re.findall(rf"^tcell_gm {CORNER}:.*\bvc_v=([-+0-9.eE]+)", output, re.M)
    if not match:
        raise SystemExit(f"error: the tcell_gm bench failed:\n{output[-3000:]}")
    return float(match[-1])


def main():
    target = unit_vc()
    print(f"unit gm of 130 uS at vc_v = {target:.4f} V", flush=True)
    original = CODE_FILE.read_text()
    tried = {}
    try:
        low, high = CODES
        while low <= high:
            code = (low + high) // 2
            vc = tuned_vc(code)
            tried[code] = vc
            print(f"code {code:2d}  vc_v = {vc:.4f}", flush=True)
            if vc > target:
                low = code + 1
            else:
                high = code - 1
    except BaseException:
        CODE_FILE.write_text(original)
        raise

    best = min(tried, key=lambda code: abs(tried[code] - target))
    note = (f"* Chosen on {date.today().isoformat()} by `signoff sim {CONFIG} ac --corner {CORNER} --at iref_scale=1`\n"
            f"* at each code of a bisection over codes {CODES[0]} to {CODES[1]}: code {best} tunes at\n"
            f"* vc_v = {tried[best]:.4f} V,"
            f" nearest the {target:.4f} V at which\n"
            f"* `signoff sim {CONFIG} tcell_gm --corner {CORNER}` gives 130 uS.\n")
    write_code(best, note, tried[best])
    print(f"chose code {best} (vc_v = {tried[best]:.4f} V), wrote {CODE_FILE.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
