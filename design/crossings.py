#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# crossings.py  block benches at the crossing corners, outside CI
# ----------------------------------------------------------------------------
"""Run each block's shortest bench at every corner of design/crossings.toml and
write the results, failures too, as doc/crossings.rst.

    build/venv/bin/python design/crossings.py [--jobs N] [--benches ac tcell_gm ...]
"""

import argparse
import csv
import datetime
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "design/crossings.toml"
OUT = ROOT / "build" / "crossings"
TABLE = ROOT / "doc" / "crossings.rst"

# Shortest bench of each block, and the whole filter's tuned response
BENCHES = ["tcell_gm", "headroom", "biasloop", "vcloop", "capbank", "ac"]

ROW_LINE = re.compile(r"^row (?P<row>\S+), (?P<status>[^:]+): (?P<text>.*)$")


def corners():
    with open(ROOT / CONFIG, "rb") as handle:
        return [corner["name"] for corner in tomllib.load(handle)["corner"]]


def run(corner, benches):
    folder = OUT / corner
    command = ["signoff", "sim", CONFIG, *benches, "--corner", corner, "--out", str(folder.relative_to(ROOT))]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sim.log").write_text(result.stdout + result.stderr)
    return corner, result


def results(corner, result):
    """Status and value of every row that the benches print at one corner."""
    values = {}
    table = OUT / corner / "spec" / "values.csv"
    if table.exists():
        with open(table) as handle:
            for line in csv.DictReader(handle):
                values[line["row"]] = f"{float(line['value']):.4g} {line['unit']}".strip()
    rows = {}
    for line in (result.stdout + result.stderr).splitlines():
        match = ROW_LINE.match(line.strip())
        if match:
            status = match["status"].split(" on the ")[0]
            rows[match["row"]] = (status, values.get(match["row"], match["text"][:60]))
    if result.returncode != 0 and not rows:
        rows["(run)"] = ("failed", f"signoff sim exited {result.returncode}")
    return rows


def write_table(found, names, benches):
    rows = sorted({row for corner in names for row in found[corner]})
    stamp = datetime.date.today().isoformat()
    lines = [".. " + "-" * 76,
             ".. crossings.rst  block benches at the crossing corners",
             ".. " + "-" * 76,
             ".. Written by design/crossings.py (make crossings); do not edit by hand.",
             "",
             "==================",
             "yamgmc crossings",
             "==================",
             "",
             f"The table below was written on {stamp} by ``make crossings``, which runs",
             f"``signoff sim {CONFIG} {' '.join(benches)} --corner CORNER`` at each",
             "crossing corner, outside CI, with the drawn core extracted and the other blocks on",
             "their schematics. The ac bench also runs with iref 10% low and high there. A value",
             "marked MISSED is outside its row's",
             "limit, and one marked NOT MEASURED gave no figure; both are kept as they came.",
             "",
             ".. list-table::",
             "   :header-rows: 1",
             "",
             "   * - row"]
    lines += [f"     - {corner}" for corner in names]
    for row in rows:
        lines.append(f"   * - {row}")
        for corner in names:
            status, value = found[corner].get(row, ("", "not run"))
            mark = "" if status == "met" else f" ({status.upper()})" if status else ""
            lines.append(f"     - {value}{mark}")
    TABLE.write_text("\n".join(lines) + "\n")
    print(f"wrote {TABLE.relative_to(ROOT)}")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--benches", nargs="+", default=BENCHES)
    args = parser.parse_args()
    names = corners()
    with ThreadPoolExecutor(args.jobs) as pool:
        done = dict(pool.map(lambda corner: run(corner, args.benches), names))
    found = {corner: results(corner, done[corner]) for corner in names}
    write_table(found, names, args.benches)
    missed = sum(status != "met" for rows in found.values() for status, _ in rows.values())
    print(f"{missed} crossing results missed or not measured")
    return 0


if __name__ == "__main__":
    sys.exit(main())
