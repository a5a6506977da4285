#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# datasheet.py  characteristics table of the datasheet from a run
# ----------------------------------------------------------------------------
"""Write doc/characteristics.rst, the least, typical and greatest figure of every
row over the corners of a signoff run, with its limit, source and status.

    build/venv/bin/python design/datasheet.py [RUN] [--config signoff/yamgmc.toml]
"""

import argparse
import csv
import datetime
import itertools
import math
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DEFAULT_RUN = "build/signoff/yamgmc/spec"
DEFAULT_CONFIG = "signoff/yamgmc.toml"
DEFAULT_OUT = "doc/characteristics.rst"
COLUMNS = ["row", "where", "value", "unit", "netlist"]
TYPICAL = "tt"


class RunError(Exception):
    """A run folder or configuration that cannot be read as it stands."""


# ----------------------------------------------------------------------------
# Configuration
# ----------------------------------------------------------------------------
def load_config(path, root=ROOT):
    """Corners and rows of a configuration and its includes, included rows first."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path}: no such configuration")
    with open(path, "rb") as handle:
        try:
            data = tomllib.load(handle)
        except tomllib.TOMLDecodeError as error:
            raise RunError(f"{path}: {error}") from error
    corners, rows = [], []
    includes = data.get("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        more_corners, more_rows = load_config(root / name, root)
        corners += more_corners
        rows += [dict(row, origin=row.get("origin", name)) for row in more_rows]
    corners += [corner["name"] for corner in data.get("corner", [])]
    rows += [dict(row, origin=str(path.relative_to(root)) if path.is_relative_to(root) else str(path))
             for row in data.get("spec", [])]
    return corners, rows


def expected(row, corners):
    """Corners at which a row must give a figure, and how many conditions at each."""
    names = row.get("corners", [TYPICAL] if "samples" in row else corners)
    conditions = 1
    for values in row.get("at", {}).values():
        conditions *= len(values) if isinstance(values, list) else 1
    return names, conditions


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        text = f"{low:g} to {high:g}"
    elif high is not None:
        text = f"at most {high:g}"
    elif low is not None:
        text = f"at least {low:g}"
    else:
        raise RunError(f"row {row['name']}: no min or max")
    if "statistic" in row:
        text = f"{row['statistic']} {text}"
    return text + (" (stretch)" if row.get("stretch") else "")


# ----------------------------------------------------------------------------
# Run folder
# ----------------------------------------------------------------------------
def read_values(path, rows, corners):
    """Figures of values.csv by row and by (corner, condition)."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path}: no such file")
    units = {row["name"]: row.get("unit", "") for row in rows}
    found = {}
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != COLUMNS:
            raise RunError(f"{path}: header {header} is not {COLUMNS}")
        for number, fields in enumerate(reader, start=2):
            if len(fields) != len(COLUMNS):
                raise RunError(f"{path}:{number}: {len(fields)} fields, not {len(COLUMNS)}")
            name, where, text, unit, netlist = fields
            if name not in units:
                raise RunError(f"{path}:{number}: row {name!r} is not in the configuration")
            try:
                value = float(text)
            except ValueError:
                raise RunError(f"{path}:{number}: value {text!r} is not a number") from None
            if not math.isfinite(value):
                raise RunError(f"{path}:{number}: value {text!r} is not finite")
            if unit != units[name]:
                raise RunError(f"{path}:{number}: unit {unit!r} of row {name}, not {units[name]!r}")
            corner, _, condition = where.replace(",", " ", 1).partition(" ")
            if corner not in corners:
                raise RunError(f"{path}:{number}: {where!r} names no corner of the configuration")
            if not netlist:
                raise RunError(f"{path}:{number}: no netlist for row {name}")
            key = (corner, condition.strip())
            if key in found.setdefault(name, {}):
                raise RunError(f"{path}:{number}: a second figure of row {name} at {where}")
            found[name][key] = (value, netlist)
    return found


def read_status(path, rows):
    """signoff's status of each row, from table.md, matched in the order of the rows."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if len(lines) < 2 or not lines[0].startswith("| Row |") or not set(lines[1]) <= set("|-"):
        raise RunError(f"{path}: not a signoff results table")
    listed = []
    for number, line in enumerate(lines[2:], start=3):
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise RunError(f"{path}:{number}: {len(cells)} cells, not 8")
        listed.append((cells[0], cells[7]))
    status = {}
    for row in rows:
        label = row.get("about", row["name"])
        for index, (about, text) in enumerate(listed):
            if about == label:
                status[row["name"]] = text
                del listed[index]
                break
    if listed:
        raise RunError(f"{path}: {len(listed)} rows match no row of the configuration, first {listed[0][0]!r}")
    return status


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------
def number(value):
    return f"{value:.4g}"


def summary(row, corners, figures, status):
    """Cells of one row: least, typical, greatest, source and status."""
    names, conditions = expected(row, corners)
    inside = {key: item for key, item in figures.items() if key[0] in names}
    missing = []
    for corner in names:
        count = sum(1 for key in inside if key[0] == corner)
        if count == 0:
            missing.append(corner)
        elif count < conditions:
            missing.append(f"{corner} ({conditions - count} of {conditions} conditions)")
    values = [value for value, _ in inside.values()]
    typical = sorted(value for (corner, _), (value, _) in inside.items() if corner == TYPICAL)

    if not values:
        low = typ = high = "no figure"
    else:
        share = f" ({len(names) - len(missing)} of {len(names)})" if missing else ""
        low, high = number(min(values)) + share, number(max(values)) + share
        if len(names) == 1:
            low = high = "n/a"
        if TYPICAL not in names:
            typ = "n/a"
        elif not typical:
            typ = "no figure"
        elif len(typical) == 1:
            typ = number(typical[0])
        else:
            typ = f"{number(typical[0])} to {number(typical[-1])}"

    state = status.get(row["name"], "not run") if inside or not figures else "run at other corners only"
    extra = []
    if missing:
        extra.append("no figure at " + ", ".join(missing))
    outside = len(figures) - len(inside)
    if outside:
        extra.append(f"{outside} figures at other corners left out")
    source = ", ".join(sorted({netlist for _, netlist in inside.values()})) or "none"
    return [row["name"], limit_text(row), low, typ, high, row.get("unit", ""), source, state + (f" ({'; '.join(extra)})" if extra else "")]


def where_text(row, corners):
    names, _ = expected(row, corners)
    text = "every corner" if names == corners else ", ".join(names)
    if "samples" in row:
        text += f", {row['samples']} mismatch samples"
    for key, values in row.get("at", {}).items():
        text += f", {key} " + " and ".join(f"{value:g}" for value in (values if isinstance(values, list) else [values]))
    return text


def simple_table(header, body):
    """An RST simple table; the last column may run past its rule."""
    widths = [max(len(line[index]) for line in [header, *body]) for index in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    def line(cells):
        return "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return [rule, line(header), rule, *[line(cells) for cells in body], rule]


def characteristics(run, config):
    """Corners, rows and the table cells of every row, the first file's rows flagged."""
    corners, rows = load_config(config)
    figures = read_values(run / "values.csv", rows, corners)
    status = read_status(run / "table.md", rows)
    locked = rows[0]["origin"] if rows else ""
    cells = [(row["origin"] == locked, summary(row, corners, figures.get(row["name"], {}), status)) for row in rows]
    return corners, rows, cells


def write(run, config, out, command):
    corners, rows, cells = characteristics(run, config)
    made = datetime.datetime.fromtimestamp((run / "values.csv").stat().st_mtime, datetime.timezone.utc)
    today = datetime.date.today().isoformat()

    header = ["Row", "Limit", "Min", "Typ", "Max", "Unit", "Source", "Status"]
    own = [line for first, line in cells if first]
    project = [line for first, line in cells if not first]
    conditions = [[row["name"], where_text(row, corners), row.get("about", "")] for row in rows]
    run_text = f"``{command}``" if command else "a signoff run"
    lines = [".. " + "-" * 76,
             ".. characteristics.rst  characteristics of yamgmc from a run",
             ".. " + "-" * 76,
             f".. Generated by design/datasheet.py on {today} from {run} (written {made:%Y-%m-%d %H:%M} UTC);",
             ".. do not edit by hand.",
             "",
             f"The figures below come from {run_text}, whose results were written on",
             f"{made:%Y-%m-%d} to ``{run}``. Min and Max are taken over the corners at which the row",
             f"is held, Typ is the figure at {TYPICAL}, and the source is the netlist that signoff reports.",
             "A count in brackets gives the corners that gave a figure, and the status names those that",
             "gave none. The specification's rows are listed first.",
             "",
             *simple_table(header, own),
             "",
             "The project's own rows, which hold the design's operating margins, are listed below.",
             "",
             *simple_table(header, project),
             "",
             "The corners and conditions of every row are given below.",
             "",
             *simple_table(["Row", "Held at", "Conditions"], conditions),
             ""]
    out.write_text("\n".join(lines))
    return out


FIGURES = [
    ("run", "response.png", "Tuned response at every corner that the run holds."),
    ("run", "twotone.png", "Output spectrum of the two-tone test at tt, the coherent bins that the IM3 measure reads."),
    ("run", "noise.png", "Input-referred noise density at every corner that the run holds (.noise)."),
    ("run", "offset.png", "Input-referred offset of the mismatch samples at tt."),
    ("curves", "gm_vc.png", "Unit gm of the extracted gm_core at 100 kHz against Vc, with the operating range shaded."),
    ("curves", "edge_vc.png", "Filter edge against Vc at the fixed code. A cross marks a point whose node common mode "
                              "is more than 40 mV off vcm."),
]


def write_figures(run, curves, out, command):
    """The figure directives of the datasheet, each caption naming its run folder."""
    today = datetime.date.today().isoformat()
    folders = {"run": run, "curves": curves}
    lines = [".. " + "-" * 76,
             ".. figures.rst  curves of yamgmc from a run",
             ".. " + "-" * 76,
             f".. Generated by design/datasheet.py on {today} from {run} and {curves};",
             ".. do not edit by hand.",
             ""]
    for kind, name, caption in FIGURES:
        folder = folders[kind]
        if not (out.parent / name).is_file():
            raise RunError(f"{out.parent / name}: no such picture, run design/plots.py first")
        made = "make curves" if kind == "curves" else (command or "a signoff run")
        lines += [f".. figure:: {name}", "",
                  f"   {caption} Drawn by design/plots.py from ``{folder}`` ({made}).", ""]
    out.write_text("\n".join(lines))
    return out


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", type=Path, nargs="?", default=Path(DEFAULT_RUN), help="spec folder of a run")
    parser.add_argument("--config", type=Path, default=ROOT / DEFAULT_CONFIG)
    parser.add_argument("--out", type=Path, default=ROOT / DEFAULT_OUT)
    parser.add_argument("--command", default="", help="the command that made the run, for the text")
    parser.add_argument("--curves", type=Path, help="spec folder of a make curves run, for doc/figures.rst")
    args = parser.parse_args()
    command = args.command or ("signoff run signoff/yamgmc.toml" if args.run == Path(DEFAULT_RUN) else "")
    try:
        out = write(args.run, args.config, args.out, command)
        print(f"wrote {out}")
        if args.curves:
            print(f"wrote {write_figures(args.run, args.curves, args.out.parent / 'figures.rst', command)}")
    except RunError as error:
        raise SystemExit(f"error: {error}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
