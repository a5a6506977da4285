#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# merge_fingers.py  parallel fingers of an extracted netlist as one device
# ----------------------------------------------------------------------------
"""Merge the MOS fingers that Magic extracts one by one into a single device
with nf fingers, summing w and the junction areas and perimeters, and keep
every resistor and capacitor as it is. The result is electrically the same
netlist, with one BSIM4 instance for each drawn device instead of one for
each finger, so that the filter's operating points converge in seconds.

    build/venv/bin/python layout/merge_fingers.py EXTRACTED MERGED
"""

import re
import sys
from collections import OrderedDict

MOS = re.compile(r"sky130_fd_pr__[np]fet_")
NUMBER = re.compile(r"^([-+0-9.eE]+)(meg|[fpnumkg])?$", re.IGNORECASE)
SCALE = {None: 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def number(text):
    match = NUMBER.match(text)
    if not match:
        raise SystemExit(f"error: {text!r} is not a SPICE number")
    return float(match[1]) * SCALE[match[2].lower() if match[2] else None]


def merge(text):
    devices = OrderedDict()
    out, tail = [], []
    for line in text.splitlines():
        tokens = line.split()
        if not tokens or not tokens[0][0].lower() == "x" or len(tokens) < 6 or not MOS.match(tokens[5]):
            (tail if devices else out).append(line)
            continue
        name, drain, gate, source, bulk, model = tokens[:6]
        values = dict(token.split("=", 1) for token in tokens[6:])
        if "nf" in values or "m" in values:
            raise SystemExit(f"error: {name} already carries nf or m")
        swapped = drain > source
        if swapped:
            drain, source = source, drain
            values["ad"], values["as"] = values["as"], values["ad"]
            values["pd"], values["ps"] = values["ps"], values["pd"]
        key = (drain, gate, source, bulk, model, values["l"])
        merged = devices.setdefault(key, {"name": name, "nf": 0, "w": 0.0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0})
        merged["nf"] += 1
        for field in ("w", "ad", "as", "pd", "ps"):
            merged[field] += number(values[field])
    if not devices:
        raise SystemExit("error: no MOS device in the extracted netlist")
    lines = out
    for (drain, gate, source, bulk, model, length), merged in devices.items():
        lines.append(f"{merged['name']} {drain} {gate} {source} {bulk} {model} w={merged['w']:.6g} l={length} "
                     f"nf={merged['nf']} ad={merged['ad']:.6g} as={merged['as']:.6g} "
                     f"pd={merged['pd']:.6g} ps={merged['ps']:.6g}")
    return "\n".join(lines + tail) + "\n"


def main():
    if len(sys.argv) != 3:
        raise SystemExit(__doc__.strip().splitlines()[-1].strip())
    with open(sys.argv[1]) as handle:
        text = handle.read()
    with open(sys.argv[2], "w") as handle:
        handle.write(merge(text))
    return 0


if __name__ == "__main__":
    sys.exit(main())
