#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# crossings.py  block benches at the crossing corners, outside CI
# ----------------------------------------------------------------------------
"""Run each block's shortest bench and the filter's ac, startup, twotone and noise benches at
every corner of design/crossings.toml and write the results, failures too, as
doc/crossings.rst.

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

# Shortest bench of each block, and the whole filter's tuned response, linearity and noise
BENCHES = ["tcell_gm", "headroom", "biasloop", "vcloop", "capbank", "ac", "startup", "twotone", "noise"]

ROW_LINE = re.compile(r"^row (?P<row>\S+), (?P<status>[^:]+): (?P<text>.*)$")


def corners():
    with open(ROOT / CONFIG, "rb") as handle:
        return [corner["name"] for corner in tomllib.load(handle)["corner"]]


def run(corner, benches):
    folder = OUT / corner
    # One core a corner, since signoff sim takes every core by default and --jobs
    # must bound the ngspice processes
    command = ["signoff", "sim", CONFIG, *benches, "--corner", corner, "-j", "1",
               "--out", str(folder.relative_to(ROOT))]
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
            rows[match["row"]] = (status, values.get(match["row"], match["text"][:60]), match["text"])
    if result.returncode != 0 and not rows:
        rows["(run)"] = ("failed", f"signoff sim exited {result.returncode}", "")
    return rows


def summary(corner, rows):
    """Met, missed and unmeasured rows of one corner, and the first reason for a missing figure."""
    counts = {"met": 0, "missed": 0, "other": 0}
    reason = ""
    for status, value, text in rows.values():
        key = status if status in counts else "other"
        counts[key] += 1
        if key == "other" and not reason:
            found = re.search(r"(ngspice: )?error: (?P<why>[^;]*)", text)
            reason = found["why"].strip() if found else value
    log = OUT / corner / "sim.log"
    if not reason and counts["other"] and log.exists():
        reason = next((line.strip() for line in log.read_text().splitlines() if "error" in line.lower()), "")
    return counts, reason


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
             "The crossing corners set the transistor corner against the passive corner, skew the",
             "transistors at both supply ends, and run fast and hot at the low supply and slow and",
             "cold at the high supply. They are listed in design/crossings.toml and run outside CI.",
             "",
             "1. Runs",
             "========",
             "",
             f"The tables below were written on {stamp} by ``make crossings``, which runs",
             f"``signoff sim {CONFIG} {' '.join(benches)} --corner CORNER -j 1`` at each",
             "crossing corner with the drawn core extracted and the other blocks on their",
             "schematics. The ac bench also runs with iref 10% low and high there. A value marked",
             "MISSED is outside its row's limit, and one marked NOT MEASURED gave no figure. Both",
             "are kept as they came. The table below counts the rows of each crossing.",
             "",
             ".. list-table::",
             "   :header-rows: 1",
             "",
             "   * - crossing",
             "     - met",
             "     - missed",
             "     - no figure",
             "     - first reason for a missing figure"]
    for corner in names:
        counts, reason = summary(corner, found[corner])
        lines += [f"   * - {corner}",
                  f"     - {counts['met']}",
                  f"     - {counts['missed']}",
                  f"     - {counts['other']}",
                  f"     - {reason or 'none'}"]
    lines += ["",
              "2. Figures",
              "==========",
              "",
              "Every row at every crossing is given below.",
              "",
              ".. list-table::",
              "   :header-rows: 1",
              "",
              "   * - row"]
    lines += [f"     - {corner}" for corner in names]
    for row in rows:
        lines.append(f"   * - {row}")
        for corner in names:
            status, value, _ = found[corner].get(row, ("", "not run", ""))
            mark = "" if status == "met" else f" ({status.upper()})" if status else ""
            lines.append(f"     - {value}{mark}")
    TABLE.write_text("\n".join(lines) + "\n")
    print(f"wrote {TABLE.relative_to(ROOT)}")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--jobs", type=int, default=2, help="corners run at once, one ngspice each")
    parser.add_argument("--benches", nargs="+", default=BENCHES)
    args = parser.parse_args()
    names = corners()
    with ThreadPoolExecutor(args.jobs) as pool:
        done = dict(pool.map(lambda corner: run(corner, args.benches), names))
    found = {corner: results(corner, done[corner]) for corner in names}
    write_table(found, names, args.benches)
    missed = sum(status != "met" for rows in found.values() for status, _, _ in rows.values())
    print(f"{missed} crossing results missed or not measured")
    return 0


if __name__ == "__main__":
    sys.exit(main())
