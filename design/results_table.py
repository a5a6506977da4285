#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# results_table.py  every row at every corner, with its margin
# ----------------------------------------------------------------------------
"""Print the rows of a signoff run as a Markdown table with one column a corner,
the netlist of each row in words, its limit, its worst figure and the margin of
that figure against the limit in percent of the limit.

    build/venv/bin/python design/results_table.py build/signoff/yamgmc/spec [--config signoff/yamgmc.toml]
"""

import argparse
import re
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from datasheet import ROOT, RunError, limit_text, load_config, read_values  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]

# Command benches simulate through their own scripts, so their netlist is named here.
COMMAND_SOURCES = {
    "model": "model (gm_unit), against the extracted gm_core filter",
    "rtl": "RTL in Icarus",
    "flow": "routed netlist (OpenROAD)",
}
EXTRACTED = "extracted gm_core, other blocks schematic"
SCHEMATIC = "schematic"
INSTANCE = re.compile(r"^x\S*\s.*\s(gm_core|yamgmc)\s*$", re.I | re.M)
INCLUDE = re.compile(r"^\.include\s+(\S+)", re.I | re.M)
SUBCIRCUIT = re.compile(r"^\.subckt\b.*?^\.ends\b", re.I | re.M | re.S)


# ----------------------------------------------------------------------------
# Netlist of a bench
# ----------------------------------------------------------------------------
def deck_text(path, seen=None):
    """A deck with every file that it includes, read recursively.

    Only instances outside subcircuit definitions count for the netlist, so the
    definitions are kept here and dropped by the caller.
    """
    seen = set() if seen is None else seen
    path = path.resolve()
    if path in seen:
        return ""
    seen.add(path)
    if not path.is_file():
        raise RunError(f"{path}: no such deck or include")
    text = path.read_text()
    included = [deck_text(path.parent / name, seen) for name in INCLUDE.findall(text)
                if not name.startswith(("/", "$"))]
    return "\n".join([text, *included])


def bench_sources(config, root=ROOT):
    """Netlist in words of every bench of a configuration and its includes."""
    with open(config, "rb") as handle:
        data = tomllib.load(handle)
    includes = data.get("include", [])
    sources = {}
    for name in [includes] if isinstance(includes, str) else includes:
        sources.update(bench_sources(root / name, root))
    for bench in data.get("bench", []):
        name = bench["name"]
        if "deck" in bench:
            text = deck_text(root / bench["deck"])
            sources[name] = EXTRACTED if INSTANCE.search(SUBCIRCUIT.sub("", text)) else SCHEMATIC
        elif name in COMMAND_SOURCES:
            sources[name] = COMMAND_SOURCES[name]
        else:
            raise RunError(f"command bench {name!r} has no netlist named in {Path(__file__).name}")
    return sources


# ----------------------------------------------------------------------------
# Margin
# ----------------------------------------------------------------------------
def worst_margin(row, values):
    """Figure nearest a limit of the row, and its distance inside that limit.

    The distance is in percent of the limit, negative when the figure is outside
    it; a limit of zero gives the distance in the row's own unit instead, with
    None in place of the percentage.
    """
    if not values:
        raise RunError(f"row {row['name']}: no figure")
    sides = []
    if row.get("max") is not None:
        sides.append((max(values), row["max"], 1))
    if row.get("min") is not None:
        sides.append((min(values), row["min"], -1))
    if not sides:
        raise RunError(f"row {row['name']}: no min or max")
    best = None
    for value, limit, sign in sides:
        distance = sign * (limit - value)
        percent = 100 * distance / abs(limit) if limit else None
        key = percent if percent is not None else distance
        if best is None or key < best[3]:
            best = (value, percent, distance, key)
    return best[0], best[1], best[2]


def margin_text(row, percent, distance):
    if percent is not None:
        return f"{percent:.1f} %"
    return f"{distance:.4g} {row.get('unit', '')}".strip()


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------
def table(run, config):
    corners, rows = load_config(config)
    figures = read_values(run / "values.csv", rows, corners)
    sources = bench_sources(config)
    lines = ["| row | unit | limit | netlist | " + " | ".join(CORNERS) + " | other | worst | margin |",
             "|---|---|---|---|" + "---|" * (len(CORNERS) + 3)]
    for row in rows:
        found = figures.get(row["name"], {})
        if not found:
            continue
        bench = row["figure"].split(".")[0]
        if bench not in sources:
            raise RunError(f"row {row['name']}: no bench {bench!r} in {config}")
        cells = []
        for corner in CORNERS:
            values = sorted(value for (where, condition), (value, _) in found.items()
                            if where == corner and not condition)
            cells.append(f"{values[0]:.4g}" if len(values) == 1 else
                         f"{values[0]:.4g} to {values[-1]:.4g}" if values else "")
        other = [f"{where} {condition} {value:.4g}".replace("  ", " ")
                 for (where, condition), (value, _) in found.items() if condition]
        worst, percent, distance = worst_margin(row, [value for value, _ in found.values()])
        margin = margin_text(row, percent, distance) + (" (stretch)" if row.get("stretch") else "")
        lines.append(f"| {row['name']} | {row.get('unit', '')} | {limit_text(row).replace(' (stretch)', '')} | "
                     f"{sources[bench]} | " + " | ".join(cells) + f" | {'; '.join(other)} | {worst:.4g} | {margin} |")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", type=Path, help="spec folder of a run")
    parser.add_argument("--config", type=Path, default=ROOT / "signoff/yamgmc.toml")
    args = parser.parse_args()
    try:
        print("\n".join(table(args.run, args.config)))
    except RunError as error:
        raise SystemExit(f"error: {error}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
