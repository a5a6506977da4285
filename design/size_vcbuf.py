#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# size_vcbuf.py  device sizes of the Vc buffer from gm/ID
# ----------------------------------------------------------------------------
"""Print the vcbuf device sizes, the compensation and the expected margin."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from gmid import lookup, table  # noqa: E402

# ---------------------------------------------------------------- targets
LOAD = 63e-12           # 16 P1 gates and the line
GBW = 1.1e6             # gm1/Cc, the crossover lands lower with the load pole
P2_RATIO = 1.2          # output pole over GBW
ZERO_RATIO = 4.0        # nulling zero over GBW
UNIT = 5e-6             # one mirror unit, half of ib
FOLD_DROP = 0.28        # across the folded sources, set by xrc
MIM_DENSITY = 2e-15     # F/um2
OUT_GM_ID = 18

# Native pair below VGS = 0, where the tables stop. The value is the one seen
# in the operating point at tt.
PAIR_GM_ID = 22

# Poly resistors at tt, read from ngspice at two lengths: ohm per um, heads
HIGH_PO = {"0p35": (995.0, 960.0), "0p69": (471.0, 525.0)}


def junction(width, fingers):
    """Drain or source area and perimeter, shared diffusion between fingers."""
    area = 0.29 * width * (fingers + 1) / (2 * fingers)
    perimeter = (0.29 + width / fingers) * (fingers + 1)
    return area, perimeter


def fit(flavour, length, current, gm_id, finger):
    """Width in whole fingers for the current at the gm/ID, with its point."""
    point = lookup(flavour, length, gm_id)
    fingers = max(1, round(current / point["id_per_um"] / finger))
    return fingers * finger, fingers, point


def main():
    rows = []

    def add(name, flavour, width, length, fingers, current, note):
        rows.append((name, flavour, width, length, fingers, current, note))

    # ------------------------------------------------------------ mirror units
    sink_width, sink_fingers, sink = fit("nfet_01v8", 2.0, UNIT, 15, 5)
    source_width, source_fingers, source = fit("pfet_01v8", 1.0, UNIT, 15, 8)
    cascode_width, cascode_fingers, cascode = fit("pfet_01v8_lvt", 1.0, UNIT / 2, 15, 8)
    load_width, load_fingers, load = fit("nfet_01v8", 2.0, UNIT / 2, 18, 5)

    # ------------------------------------------------------------ input pair
    peak = float(table("nfet_03v3_nvt", 0.9)["gm_id"].max())
    pair_point = lookup("nfet_03v3_nvt", 0.9, peak)
    # no denser than at the table peak, in 4 um fingers
    pair_fingers = 2
    pair_width = 4 * pair_fingers * math.ceil(UNIT / 2 / pair_point["id_per_um"] / (4 * pair_fingers))
    gm1 = PAIR_GM_ID * UNIT / 2

    # ------------------------------------------------------------ compensation
    side = round(math.sqrt(gm1 / (2 * math.pi * GBW) / MIM_DENSITY))
    cc = MIM_DENSITY * side**2

    # ------------------------------------------------------------ output stage
    gm2_needed = P2_RATIO * 2 * math.pi * GBW * LOAD
    units = math.ceil(gm2_needed / OUT_GM_ID / UNIT)
    out_width, out_fingers, out = fit("nfet_01v8", 1.0, units * UNIT, OUT_GM_ID, 10)
    gm2 = out["gm_id"] * units * UNIT

    # ------------------------------------------------------------ resistors
    per_um, heads = HIGH_PO["0p69"]
    rz_target = 1 / gm2 + 1 / (2 * math.pi * ZERO_RATIO * GBW * cc)
    rz_length = round((rz_target - heads) / per_um)
    rz = heads + per_um * rz_length
    per_um, heads = HIGH_PO["0p35"]
    rc_length = round((FOLD_DROP / UNIT - heads) / per_um)

    # ------------------------------------------------------------ device list
    add("xmib", "nfet_01v8", 2 * sink_width, 2.0, 2 * sink_fingers, 2 * UNIT, "ib diode, two units")
    for name, note in (("xmtail", "tail"), ("xmnp", "feeds the pb diode"), ("xmnc", "feeds the pc diode")):
        add(name, "nfet_01v8", sink_width, 2.0, sink_fingers, UNIT, note)
    add("xmpb", "pfet_01v8", source_width, 1.0, source_fingers, UNIT, "source unit diode")
    add("xmpc", "pfet_01v8_lvt", 2 * cascode_width, 1.0, 2 * cascode_fingers, UNIT, "cascode bias, same density")
    for name in ("xmin1", "xmin2"):
        add(name, "nfet_03v3_nvt", pair_width, 0.9, pair_fingers, UNIT / 2, "native pair")
    for name in ("xmsrc1", "xmsrc2"):
        add(name, "pfet_01v8", source_width, 1.0, source_fingers, UNIT, "folded source")
    for name in ("xmcas1", "xmcas2"):
        add(name, "pfet_01v8_lvt", cascode_width, 1.0, cascode_fingers, UNIT / 2, "folded cascode")
    for name in ("xmld1", "xmld2"):
        add(name, "nfet_01v8", load_width, 2.0, load_fingers, UNIT / 2, "mirror load")
    add("xmout", "nfet_01v8", out_width, 1.0, out_fingers, units * UNIT, "output sink")
    add("xmsrc3", "pfet_01v8", units * source_width, 1.0, units * source_fingers, units * UNIT, f"{units} source units")

    # ------------------------------------------------------------ report
    print(f"{'device':8} {'flavour':15} {'w':>6} {'l':>5} {'nf':>3} {'ad':>7} {'pd':>7} {'id_ua':>6}  note")
    for name, flavour, width, length, fingers, current, note in rows:
        area, perimeter = junction(width, fingers)
        print(f"{name:8} {flavour:15} {width:6g} {length:5g} {fingers:3d} {area:7.2f} {perimeter:7.2f} {current * 1e6:6.1f}  {note}")
    print()

    p2 = gm2 / (2 * math.pi * LOAD)
    zero = 1 / (2 * math.pi * cc * (rz - 1 / gm2))
    margin = 90 - math.degrees(math.atan(GBW / p2)) + math.degrees(math.atan(GBW / zero))
    supply = 2 * UNIT + 3 * UNIT + 2 * UNIT + units * UNIT
    figures = [
        ("gm1_us", gm1 * 1e6),
        ("cc_pf", cc * 1e12),
        ("mim_side_um", side),
        ("gm2_ms", gm2 * 1e3),
        ("p2_mhz", p2 / 1e6),
        ("rz_kohm", rz / 1e3),
        ("rz_length_um", rz_length),
        ("zero_mhz", zero / 1e6),
        ("rc_length_um", rc_length),
        ("pm_estimate_deg", margin),
        ("supply_ua", supply * 1e6),
    ]
    for name, value in figures:
        print(f"{name:16} = {value:.3g}")
    for name, point in (("sink", sink), ("source", source), ("cascode", cascode), ("load", load), ("out", out)):
        print(f"{name + '_gm_id':16} = {point['gm_id']:.3g}")


if __name__ == "__main__":
    main()
