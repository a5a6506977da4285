#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# results_table.py  every row at every corner from a sign-off run
# ----------------------------------------------------------------------------
"""Print the rows of a signoff run as a Markdown table with one column a corner,
the netlist that each figure came from, and the limits of the configuration.

    build/venv/bin/python design/results_table.py build/signoff/yamgmc/spec
"""

import csv
import sys
from collections import OrderedDict
from pathlib import Path

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]


def limits(table):
    """Limit text of each row, from the run's table.md, by the row's description."""
    found = {}
    for line in table.read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) >= 8:
            found[cells[0]] = (cells[1], cells[3], cells[7])
    return found


def main():
    if len(sys.argv) != 2:
        raise SystemExit(__doc__.strip().splitlines()[-1].strip())
    spec = Path(sys.argv[1])
    rows = OrderedDict()
    with open(spec / "values.csv") as handle:
        for line in csv.DictReader(handle):
            row = rows.setdefault(line["row"], {"unit": line["unit"], "netlist": set(), "values": {}})
            where = line["where"]
            row["netlist"].add(line["netlist"])
            row["values"].setdefault(where, []).append(float(line["value"]))
    if not rows:
        raise SystemExit(f"error: no figures in {spec / 'values.csv'}")
    print("| row | unit | source | " + " | ".join(CORNERS) + " | other |")
    print("|---|---|---|" + "---|" * (len(CORNERS) + 1))
    for name, row in rows.items():
        cells = []
        for corner in CORNERS:
            values = row["values"].get(corner)
            cells.append(f"{values[0]:.4g}" if values and len(values) == 1 else
                         f"{min(values):.4g} to {max(values):.4g}" if values else "")
        other = [f"{where} {values[0]:.4g}" for where, values in row["values"].items()
                 if where not in CORNERS and len(values) == 1]
        samples = [values for where, values in row["values"].items() if where not in CORNERS and len(values) > 1]
        print(f"| {name} | {row['unit']} | {', '.join(sorted(row['netlist']))} | " + " | ".join(cells)
              + f" | {'; '.join(other)} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
