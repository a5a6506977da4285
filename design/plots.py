#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plots.py  datasheet curves from a sign-off run
# ----------------------------------------------------------------------------
"""Draw the datasheet's curves from the raw files and logs of a `signoff run` or
`signoff sim` folder, and gm(Vc) and the edge against Vc from a `make curves` folder.

    build/venv/bin/python design/plots.py build/signoff/yamgmc/spec doc --curves build/curves/spec
"""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import matplotlib.ticker
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from yamgmc import measure  # noqa: E402
from yamgmc.raw import RawError, read  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]

# Two-tone record read by the IM3 measure, 10 us for 100 kHz bins
WINDOW = 10e-6

# Every picture is 600 by 400 pixels
SIZE = (6, 4)
DPI = 100

# Node common-mode check of the Vc search, as in benches/vcsearch.inc
CM_LIMIT_MV = 40.0

OPERATING = (0.6, 1.0)
OFFSET_LINE = re.compile(r"^offset_mv\s*=\s*(\S+)\s*$")


def save(figure, out, name, source):
    path = out / name
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, metadata={"Software": "design/plots.py", "Source": str(source)})
    plt.close(figure)
    print(f"wrote {path}")


def missing_note(axes, missing, what):
    if missing:
        axes.text(0.01, 0.01, f"no {what} at {', '.join(missing)}", transform=axes.transAxes, fontsize=7,
                  color="red")


def sweep(path, names):
    """Traces of a raw file that a control section built with its own scale."""
    from spicelib import RawRead

    if not path.is_file():
        raise RawError(f"{path}: no such raw file")
    try:
        raw = RawRead(str(path), dialect="ngspice", verbose=False)
        found = {name.lower(): name for name in raw.get_trace_names()}
        result = {name: np.real(np.asarray(raw.get_trace(found[name]).get_wave())) for name in names}
    except KeyError as error:
        raise RawError(f"{path}: no trace {error}") from error
    except Exception as error:
        raise RawError(f"{path}: not a readable ngspice raw file ({error})") from error
    if any(values.size == 0 or not np.all(np.isfinite(values)) for values in result.values()):
        raise RawError(f"{path}: an empty or non-finite trace")
    return result


# ----------------------------------------------------------------------------
# Tuned response
# ----------------------------------------------------------------------------
def corner_raws(folder, bench):
    """(number, corner, raw file) of every corner that wrote BENCH.raw, and the corners that did not."""
    found, missing = [], []
    for number, corner in enumerate(CORNERS):
        raw = folder / bench / corner / f"{bench}.raw"
        if raw.exists():
            found.append((number, corner, raw))
        else:
            missing.append(corner)
    if not found:
        raise SystemExit(f"error: no {bench}.raw under {folder / bench}")
    return found, missing


def response_plot(spec, out):
    figure, (whole, passband) = plt.subplots(1, 2, figsize=SIZE)
    found, missing = corner_raws(spec, "ac")
    for number, corner, raw in found:
        data = read(raw, ["v(outp)", "v(outn)", "v(sp)", "v(sn)"])
        gain = 20 * np.log10(np.abs((data["v(outp)"] - data["v(outn)"]) / (data["v(sp)"] - data["v(sn)"])))
        freq = data["axis"].real / 1e6
        whole.semilogx(freq, gain, label=corner, linewidth=1)
        band = freq <= 6
        passband.plot(freq[band], gain[band], linewidth=1)
    whole.set(xlabel="frequency (MHz)", ylabel="gain (dB)", ylim=(-70, 5), xlim=(0.01, 200))
    passband.set(xlabel="frequency (MHz)", ylim=(-4, 0.5))
    passband.axvline(5.0, color="grey", linewidth=0.5)
    passband.axhline(-3.0, color="grey", linewidth=0.5)
    whole.legend(fontsize=7)
    missing_note(whole, missing, "ac.raw")
    for axes in (whole, passband):
        axes.grid(True, which="both", linewidth=0.3)
    save(figure, out, "response.png", spec)


# ----------------------------------------------------------------------------
# Two tones
# ----------------------------------------------------------------------------
def twotone_plot(spec, out):
    raw = spec / "twotone" / "tt" / "twotone.raw"
    data = read(raw, ["v(outp)", "v(outn)"])
    time = data["axis"].real
    stop = time[-1]
    start = stop - WINDOW

    # Every bin of the window is coherent, so each stem is one tone's own amplitude.
    bins = np.arange(1, int(round(4e6 * WINDOW)) + 1) / WINDOW
    output = data["v(outp)"] - data["v(outn)"]
    amplitudes = measure.tone_amplitudes(time, output, bins, start, stop)
    im3 = measure.im3(time, output, 1.0e6, 1.2e6, start, stop)
    level = 20 * np.log10(amplitudes + 1e-12)
    figure, axes = plt.subplots(figsize=SIZE)
    axes.vlines(bins / 1e6, -120, level, linewidth=0.8)
    axes.plot(bins / 1e6, level, "o", markersize=2)
    for freq, name in [(1.0e6, "f1"), (1.2e6, "f2"), (0.8e6, "2f1-f2"), (1.4e6, "2f2-f1")]:
        index = int(np.argmin(np.abs(bins - freq)))
        axes.annotate(name, (bins[index] / 1e6, level[index]), textcoords="offset points", xytext=(2, 4), fontsize=7)
    axes.set(xlabel="frequency (MHz)", ylabel="output (dBV peak)", xlim=(0, 4), ylim=(-120, 0),
             title=f"tt, 1.0 and 1.2 MHz at 100 mV peak each, IM3 {im3:.1f} dBc")
    axes.grid(True, linewidth=0.3)
    save(figure, out, "twotone.png", spec)


# ----------------------------------------------------------------------------
# Input noise
# ----------------------------------------------------------------------------
def noise_plot(spec, out):
    figure, axes = plt.subplots(figsize=SIZE)
    found, missing = corner_raws(spec, "noise")
    for number, corner, raw in found:
        data = read(raw, ["inoise_spectrum"])
        axes.loglog(data["axis"].real, np.abs(data["inoise_spectrum"]) * 1e9, label=corner, linewidth=1)
    axes.set(xlabel="frequency (Hz)", ylabel="input noise (nV/√Hz)", xlim=(1e4, 5e6))
    axes.legend(fontsize=7)
    missing_note(axes, missing, "noise.raw")
    axes.grid(True, which="both", linewidth=0.3)
    save(figure, out, "noise.png", spec)


# ----------------------------------------------------------------------------
# Offset samples
# ----------------------------------------------------------------------------
def offset_by_sample(spec):
    """offset_mv of every mismatch sample by its number, None for a sample that gave none."""
    folders = sorted((spec / "offset").glob("tt_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not folders:
        raise SystemExit(f"error: no offset samples under {spec / 'offset'}")
    values = {}
    for folder in folders:
        log = folder / "run.log"
        found = [OFFSET_LINE.match(line.strip()) for line in log.read_text().splitlines()] if log.exists() else []
        found = [match[1] for match in found if match]
        if len(found) > 1:
            raise SystemExit(f"error: {log}: {len(found)} offset_mv lines")
        try:
            values[int(folder.name.rsplit("_", 1)[1])] = float(found[0]) if found else None
        except ValueError:
            raise SystemExit(f"error: {log}: offset_mv {found[0]!r} is not a number") from None
    return values


def offset_samples(spec):
    """offset_mv of every mismatch sample, and the samples that gave none."""
    values = offset_by_sample(spec)
    return (np.array([value for value in values.values() if value is not None]),
            [f"tt_sample_{number}" for number, value in values.items() if value is None])


def offset_plot(spec, out):
    values, empty = offset_samples(spec)
    figure, axes = plt.subplots(figsize=SIZE)
    if values.size:
        edges = np.arange(np.floor(values.min()) - 1, np.ceil(values.max()) + 2, 1.0)
        axes.hist(values, bins=edges, edgecolor="black", linewidth=0.5)
        sigma = values.std(ddof=1) if values.size > 1 else float("nan")
        title = f"tt, {values.size} samples, mean {values.mean():.2f} mV, sigma {sigma:.2f} mV"
    else:
        title = "tt, no sample gave a figure"
    if empty:
        title += f", {len(empty)} with no figure"
    axes.set(xlabel="input-referred offset (mV)", ylabel="samples", title=title)
    axes.yaxis.set_major_locator(matplotlib.ticker.MaxNLocator(integer=True))
    axes.grid(True, linewidth=0.3)
    save(figure, out, "offset.png", spec)


# ----------------------------------------------------------------------------
# Sweeps over Vc
# ----------------------------------------------------------------------------
def gm_vc_plot(curves, out):
    figure, axes = plt.subplots(figsize=SIZE)
    found, missing = corner_raws(curves, "gm_vc")
    for number, corner, raw in found:
        data = sweep(raw, ["vc_v", "gm_us"])
        axes.plot(data["vc_v"], data["gm_us"], label=corner, linewidth=1)
    axes.axvspan(*OPERATING, color="grey", alpha=0.15, label="operating range")
    axes.axhline(130, color="grey", linewidth=0.5)
    axes.set(xlabel="Vc (V)", ylabel="unit gm at 100 kHz (µS)", xlim=(0.4, 1.2))
    axes.legend(fontsize=7)
    missing_note(axes, missing, "gm_vc.raw")
    axes.grid(True, linewidth=0.3)
    save(figure, out, "gm_vc.png", curves)


def edge_vc_plot(curves, out):
    figure, axes = plt.subplots(figsize=SIZE)
    found, missing = corner_raws(curves, "edge_vc")
    for number, corner, raw in found:
        data = sweep(raw, ["vc_v", "edge_hz", "node_cm_mv"])
        color = f"C{number}"
        usable = (data["edge_hz"] > 0) & (data["node_cm_mv"] <= CM_LIMIT_MV)
        off = (data["edge_hz"] > 0) & ~usable
        axes.plot(data["vc_v"][usable], data["edge_hz"][usable] / 1e6, "o-", color=color, markersize=3,
                  linewidth=1, label=corner)
        axes.plot(data["vc_v"][off], data["edge_hz"][off] / 1e6, "x", color=color, markersize=5)
    axes.plot([], [], "kx", label=f"node common mode over {CM_LIMIT_MV:.0f} mV off vcm")
    axes.axvspan(*OPERATING, color="grey", alpha=0.15)
    axes.axhline(5.0, color="grey", linewidth=0.5)
    axes.set(xlabel="Vc (V)", ylabel="-3 dB edge (MHz)", xlim=(0.4, 1.2), ylim=(0, 10))
    axes.legend(fontsize=7)
    missing_note(axes, missing, "edge_vc.raw")
    axes.grid(True, linewidth=0.3)
    save(figure, out, "edge_vc.png", curves)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("spec", type=Path, help="the spec folder of a signoff run")
    parser.add_argument("out", type=Path)
    parser.add_argument("--curves", type=Path, help="the spec folder of a make curves run")
    args = parser.parse_args()
    try:
        response_plot(args.spec, args.out)
        twotone_plot(args.spec, args.out)
        noise_plot(args.spec, args.out)
        offset_plot(args.spec, args.out)
        if args.curves:
            gm_vc_plot(args.curves, args.out)
            edge_vc_plot(args.curves, args.out)
        else:
            print("gm_vc.png and edge_vc.png not drawn: no --curves folder")
    except (RawError, measure.MeasureError) as error:
        raise SystemExit(f"error: {error}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
