# ----------------------------------------------------------------------------
# size_tcell.py  tcell device sizes from the gm/ID tables
# ----------------------------------------------------------------------------
"""Print the widths, fingers and junction estimates of every tcell device.

    build/venv/bin/python design/size_tcell.py [corner]
"""

import math
import sys

import numpy as np

from gmid import table

# ----------------------------------------------------------------------------
# Design point at tt
# ----------------------------------------------------------------------------
I1 = 20.7e-6
IB = 110e-6
I2 = IB - I1

# Avt in mV um
AVT = {"nfet_01v8": 3.4, "pfet_01v8": 5.9, "nfet_01v8_lvt": 5.5, "pfet_01v8_lvt": 10.9}

# name, flavour, L, current, gm/ID goal, fingers, width step per finger
DEVICES = [
    ("n1",      "nfet_01v8_lvt", 3.0,  I1,      11.5, 4,  0.5),
    ("p1",      "pfet_01v8_lvt", 1.0,  I1,      16.9, 36, 0.5),
    ("n2",      "nfet_01v8_lvt", 0.5,  I2,      23.0, 40, 1.0),
    ("p2",      "pfet_01v8_lvt", 0.5,  I2,      15.0, 40, 1.0),
    ("sink",    "nfet_01v8",     2.0,  IB,      13.4, 8,  0.5),
    ("source",  "pfet_01v8",     2.0,  IB,      7.5,  10, 1.0),
    ("load",    "pfet_01v8",     4.0,  I1 / 10, 7.6,  1,  0.5),
    ("cascode", "pfet_01v8",     0.5,  I1,      10.2, 2,  0.5),
]


# ----------------------------------------------------------------------------
# Table access
# ----------------------------------------------------------------------------
def lengths(flavour, corner):
    found = []
    for length in (0.15, 0.25, 0.35, 0.5, 1.0, 2.0, 4.0):
        try:
            table(flavour, length, corner)
            found.append(length)
        except KeyError:
            pass
    return found


def column_at(flavour, length, gm_id, corner, name):
    """One column at the given gm/ID on the strong-inversion side of the peak."""
    data = table(flavour, length, corner)
    peak = int(np.argmax(data["gm_id"]))
    order = np.argsort(data["gm_id"][peak:])
    return float(np.interp(gm_id, data["gm_id"][peak:][order], data[name][peak:][order]))


def density(flavour, length, gm_id, corner):
    """Current per um of width, interpolated in log L between table lengths."""
    available = lengths(flavour, corner)
    if length in available:
        return column_at(flavour, length, gm_id, corner, "id_per_um")
    below = max(l for l in available if l < length)
    above = min(l for l in available if l > length)
    share = math.log(length / below) / math.log(above / below)
    low = math.log(column_at(flavour, below, gm_id, corner, "id_per_um"))
    high = math.log(column_at(flavour, above, gm_id, corner, "id_per_um"))
    return math.exp(low + share * (high - low))


def junction(width, fingers):
    area = 0.29 * width * (fingers + 1) / (2 * fingers)
    perimeter = (0.29 + width / fingers) * (fingers + 1)
    return area, perimeter


# ----------------------------------------------------------------------------
# Sizing
# ----------------------------------------------------------------------------
def main():
    corner = sys.argv[1] if len(sys.argv) > 1 else "tt"
    print(f"design point: I1 = {I1 * 1e6:.1f} uA, IB = {IB * 1e6:.0f} uA, IB/I1 = {IB / I1:.2f}, corner {corner}")
    print(f"{'device':<8} {'flavour':<14} {'L':>5} {'I (uA)':>7} {'gm/ID':>6} {'W':>7} {'nf':>3} "
          f"{'ad':>7} {'pd':>7} {'gm (uS)':>8} {'sigma Vt (mV)':>13}")
    gm = {}
    sigma = {}
    for name, flavour, length, current, gm_id, fingers, step in DEVICES:
        raw = current / density(flavour, length, gm_id, corner)
        width = max(step * fingers, round(raw / (step * fingers)) * step * fingers)
        area, perimeter = junction(width, fingers)
        gm[name] = gm_id * current
        sigma[name] = AVT[flavour] / math.sqrt(width * length)
        print(f"{name:<8} {flavour:<14} {length:>5g} {current * 1e6:>7.1f} {gm_id:>6.1f} {width:>7g} {fingers:>3d} "
              f"{area:>7.4g} {perimeter:>7.4g} {gm[name] * 1e6:>8.0f} {sigma[name]:>13.2f}")

    # Unit figures
    series = 1 / sum(1 / gm[name] for name in ("n1", "p1", "n2", "p2"))
    half = math.sqrt(sum(sigma[name] ** 2 for name in ("n1", "p1", "n2", "p2")))
    print(f"series gm estimate: {series * 1e6:.0f} uS")
    print(f"composite Vt offset: {half:.2f} mV per half, {half * math.sqrt(2):.2f} mV per unit")


if __name__ == "__main__":
    main()
