# ----------------------------------------------------------------------------
# gmid.py  lookup in the gm/ID tables of gmid_sweep.py
# ----------------------------------------------------------------------------
"""Interpolate a flavour's table at one length and corner by gm/ID.

    from gmid import lookup
    point = lookup("nfet_01v8_lvt", 1.0, gm_id=15, corner="tt")
    width = current / point["id_per_um"]
"""

import csv
from functools import lru_cache
from pathlib import Path

import numpy as np

TABLES = Path(__file__).resolve().parent.parent / "build/gmid"
COLUMNS = ["vgs", "id_per_um", "gm_id", "gm_gds", "ft_hz", "vth", "vdsat", "cgg_per_um"]


@lru_cache(maxsize=None)
def table(flavour, length, corner="tt"):
    path = TABLES / f"{corner}.csv"
    if not path.exists():
        raise FileNotFoundError(f"{path} is missing: run design/gmid_sweep.py {corner}")
    rows = [row for row in csv.DictReader(path.open()) if row["flavour"] == flavour and float(row["l_um"]) == length]
    if not rows:
        raise KeyError(f"no rows for {flavour} at L = {length} um in {path}")
    return {name: np.array([float(row[name]) for row in rows]) for name in COLUMNS}


def lookup(flavour, length, gm_id, corner="tt"):
    """Every column at the given gm/ID, on the strong-inversion side of the gm/ID peak."""
    data = table(flavour, length, corner)
    peak = int(np.argmax(data["gm_id"]))
    branch = {name: values[peak:] for name, values in data.items()}
    order = np.argsort(branch["gm_id"])
    if not branch["gm_id"][order][0] <= gm_id <= branch["gm_id"][order][-1]:
        raise ValueError(f"gm/ID = {gm_id} lies outside {flavour} L = {length} at {corner}")
    return {name: float(np.interp(gm_id, branch["gm_id"][order], values[order])) for name, values in branch.items()}


def at_vgs(flavour, length, vgs, corner="tt"):
    """Every column at the given |VGS|."""
    data = table(flavour, length, corner)
    return {name: float(np.interp(vgs, data["vgs"], values)) for name, values in data.items()}
